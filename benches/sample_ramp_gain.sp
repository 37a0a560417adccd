* sample_ramp ramp current of every GAIN word, written for gibladder.ramps gain
* The ramp node is held at 0.75 V, inside the ramp's span at every corner.

VDD vdd 0 {vdd}
IREF iref 0 10u
VIN vin 0 0.19
VS s_pulse 0 0
VSB s_pulse_b 0 {vdd}
VB boost 0 0
VBB boost_b 0 {vdd}
VHOLD ramp 0 0.75

* GAIN WORD, one bit source each
VWORD word 0 0
BG3 g3 0 v = {vdd} * (floor(v(word) / 8 + 0.01) - 2 * floor(v(word) / 16 + 0.01))
BG2 g2 0 v = {vdd} * (floor(v(word) / 4 + 0.01) - 2 * floor(v(word) / 8 + 0.01))
BG1 g1 0 v = {vdd} * (floor(v(word) / 2 + 0.01) - 2 * floor(v(word) / 4 + 0.01))
BG0 g0 0 v = {vdd} * (floor(v(word) + 0.01) - 2 * floor(v(word) / 2 + 0.01))

XDUT vin s_pulse s_pulse_b boost boost_b iref g3 g2 g1 g0 ramp vdd 0 sample_ramp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vword 0 15 1
let word = v(word)
let current = i(vhold)
wrdata gain_range.txt word current
.endc

.end
