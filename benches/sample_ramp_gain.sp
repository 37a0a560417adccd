* sample_ramp ramp current of every GAIN word, written for gibladder.benches.sample_ramp gain
* The 1 H inductor holds RAMP at 0.75 V for the DC currents and is open at 100 MHz, where a unit AC current
* gives the node's capacitance.

VDD vdd 0 {vdd}
IREF iref 0 10u
VIN vin 0 0.19
VS s_pulse 0 0
VSB s_pulse_b 0 {vdd}
VB boost 0 0
VBB boost_b 0 {vdd}
VHOLD hold 0 0.75
LHOLD ramp hold 1
IAC 0 ramp dc 0 ac 1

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
alter vword dc = 7
ac lin 1 100meg 100meg
let ramp_capacitance_ff = -1e15 / (2 * pi * 100e6 * imag(v(ramp)))
print ramp_capacitance_ff
.endc

.end
