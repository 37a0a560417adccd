* sample_ramp settling residue across the input range, written for gibladder.benches.sample_ramp settling
* The settled value is an operating point, because in a transient hold the mirror gate takes tens of
* nanoseconds to recover from the sampling step.

VDD vdd 0 {vdd}

* CORNER TIMING
* signoff gives the deck only vdd, so the corner's window is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff).
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
* GAIN is the word near the corner's need (7, 1 and 14 at tt, ss and ff, those that vtc_linearity picks).
.param gain_word = {vdd < 1.14 ? 1 : vdd < 1.26 ? 7 : 14}
.param start = 0.2n
.param edge = 40p
.param hold = 0.2n

* SOURCES
IREF iref 0 10u
VIN vin 0 0.02
* The gate's DC sources are zero in the transient and close the gate for the operating point.
VS s_pulse s_pulse_dc pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd})
VSB s_pulse_b s_pulse_b_dc pwl(0 {vdd} {start - edge / 2} {vdd} {start + edge / 2} 0)
VSDC s_pulse_dc 0 0
VSBDC s_pulse_b_dc 0 0
VB boost 0 pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd} {start + window / 2 - edge / 2} {vdd}
+ {start + window / 2 + edge / 2} 0)
VBB boost_b 0 pwl(0 {vdd} {start - edge / 2} {vdd} {start + edge / 2} 0 {start + window / 2 - edge / 2} 0
+ {start + window / 2 + edge / 2} {vdd})
* the window marker drives nothing; it tells the reader where the gate would open
VW window 0 pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd} {start + window - edge / 2} {vdd}
+ {start + window + edge / 2} 0)
VG3 g3 0 {gain_word >= 8 ? vdd : 0}
VG2 g2 0 {(gain_word % 8) >= 4 ? vdd : 0}
VG1 g1 0 {(gain_word % 4) >= 2 ? vdd : 0}
VG0 g0 0 {(gain_word % 2) >= 1 ? vdd : 0}

XDUT vin s_pulse s_pulse_b boost boost_b iref g3 g2 g1 g0 ramp vdd 0 sample_ramp

.ic v(ramp)={vdd}
.tran 5p {start + window + hold}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* SETTLED NODE, gate closed and boost off
* The values are kept as variables, because each analysis opens a new plot.
op
let supply = v(vdd)
let negative = -supply
let bit = v(g0)
let turned = supply - bit
set supply_value = $&supply
set negative_value = $&negative
set bit_value = $&bit
set turned_value = $&turned
alter vsdc dc = $supply_value
alter vsbdc dc = $negative_value
dc vin 0.02 0.36 0.0425
let vin = v(vin)
let settled = v(ramp)
wrdata settling_held.txt vin settled

* the same with GAIN bit 0 turned over, one unit of ramp current more or less, for the follower's gm
alter vg0 dc = $turned_value
dc vin 0.02 0.36 0.0425
let vin = v(vin)
let settled = v(ramp)
let gain_bit = v(g0)
wrdata settling_held_step.txt vin settled gain_bit
alter vg0 dc = $bit_value
alter vsdc dc = 0
alter vsbdc dc = 0

* ONE WINDOW FOR EACH INPUT
foreach level 0.02 0.0625 0.105 0.1475 0.19 0.2325 0.275 0.3175 0.36
  alter vin dc = $level
  run
  let vin = v(vin)
  let ramp = v(ramp)
  let time_window = v(window)
  wrdata settling_{$level}.txt vin time_window ramp
end
.endc

.end
