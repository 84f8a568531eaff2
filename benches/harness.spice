* ---------------------------------------------------------------------------
* harness.spice  photodiodes, pin sources and load around spot_front
* ---------------------------------------------------------------------------

* Expects nodes vsup (supply source), pos (spot centre, pitches) and level
* (peak pixel current, uA) from the deck.

* photodiodes
xpd0  pd0  pos level vss spot_photodiode index=0 sigma={width}
xpd1  pd1  pos level vss spot_photodiode index=1 sigma={width}
xpd2  pd2  pos level vss spot_photodiode index=2 sigma={width}
xpd3  pd3  pos level vss spot_photodiode index=3 sigma={width}
xpd4  pd4  pos level vss spot_photodiode index=4 sigma={width}
xpd5  pd5  pos level vss spot_photodiode index=5 sigma={width}
xpd6  pd6  pos level vss spot_photodiode index=6 sigma={width}
xpd7  pd7  pos level vss spot_photodiode index=7 sigma={width}
xpd8  pd8  pos level vss spot_photodiode index=8 sigma={width}
xpd9  pd9  pos level vss spot_photodiode index=9 sigma={width}
xpd10 pd10 pos level vss spot_photodiode index=10 sigma={width}
xpd11 pd11 pos level vss spot_photodiode index=11 sigma={width}
xpd12 pd12 pos level vss spot_photodiode index=12 sigma={width}
xpd13 pd13 pos level vss spot_photodiode index=13 sigma={width}
xpd14 pd14 pos level vss spot_photodiode index=14 sigma={width}
xpd15 pd15 pos level vss spot_photodiode index=15 sigma={width}

* supplies through 1 ohm
rsup vsup vdd 1
rgnd vss 0 1

* reference, 1.0 V through 1 kohm
vrefsrc vrefsrc 0 1.0
rref vrefsrc vref 1k

* bias current into the pin, 10 Mohm source resistance
ibias vsup ibias 5u
ribias vsup ibias 10meg

xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vref ibias vout vdd vss spot_front

cload vout vss 2p
