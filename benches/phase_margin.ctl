* phase_margin.ctl  least phase margin of a loop-gain run
.control
* ---------------------------------------------------------------------------
* phase_margin.ctl  least phase margin of a loop-gain run
* ---------------------------------------------------------------------------

* Sourced by the loop benches after each ac run, with gain_db, phase_deg and
* frequency in the current plot. Leaves nfall (downward 0 dB crossings),
* margin (the least phase margin at them, 1000 with none) and fc (the
* frequency of the last one) in that plot. Sourcing a file makes ngspice
* load it as a circuit, so the last command removes that empty circuit and
* the bench's own circuit is current again.

* margin at every downward 0 dB crossing, phase interpolated. cph gives
* a continuous phase, which can start a whole turn away at the lightest
* points, so each margin is folded into -180 to 180 deg before the least
* is taken.
let last = length(gain_db) - 2
let next = last + 1
let g0 = gain_db[0,$&last]
let g1 = gain_db[1,$&next]
let p0 = phase_deg[0,$&last]
let p1 = phase_deg[1,$&next]
let f0 = real(frequency[0,$&last])
let falls = (g0 ge 0)*(g1 lt 0)
let frac = g0/(g0 - g1 + (1 - falls))
let raw = 180 + p0 + frac*(p1 - p0)
let folded = raw - 360*floor((raw + 180)/360)
let margins = falls*folded + (1 - falls)*1000
let nfall = length(falls)*mean(falls)
let margin = vecmin(margins)
let fc = vecmax(falls*f0)
remcirc
.endc
.end
