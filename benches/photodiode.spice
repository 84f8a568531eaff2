* ---------------------------------------------------------------------------
* photodiode.spice  bench photodiode, Gaussian spot over one pixel
* ---------------------------------------------------------------------------

* Error function by Abramowitz and Stegun 7.1.26 (error below 1.5e-7),
* because B-sources have no erf
.func erfpos(u) {1 - (0.254829592*(1/(1+0.3275911*u)) - 0.284496736*pow(1/(1+0.3275911*u),2)
+ + 1.421413741*pow(1/(1+0.3275911*u),3) - 1.453152027*pow(1/(1+0.3275911*u),4)
+ + 1.061405429*pow(1/(1+0.3275911*u),5))*exp(-u*u)}
.func erfas(u) {sgn(u)*erfpos(abs(u))}

* Pixel 'index' of a Gaussian spot of standard deviation sigma pitches.
* V(pos) is the spot centre in pitches from the centre of pixel 0, V(level)
* the peak pixel current in uA. The amplitude puts exactly V(level) into a
* pixel when the spot is centred on it, so the spot power does not change
* as it moves.
.subckt spot_photodiode cathode pos level vss index=0 sigma=1
bspot cathode vss i = {1e-6}*v(level)*(erfas((index + 0.5 - v(pos))/(sigma*sqrt(2)))
+ - erfas((index - 0.5 - v(pos))/(sigma*sqrt(2))))/(2*erfas(0.5/(sigma*sqrt(2))))

* dark current, 1 nA at 105 C, halving every 8 C cooler
bdark cathode vss i = 1e-9*pow(2, (temper - 105)/8)

cpd cathode vss 0.5p
.ends spot_photodiode
