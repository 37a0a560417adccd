* sample_ramp top of the input range against the top OFFSET word, written for gibladder.benches.sample_ramp top
* The highest input, 0.36 V, is sampled once from a node at VDD; its ramp must start below Vref at OFFSET 15,
* with time left before the crossing.

VDD vdd 0 {vdd}

* CORNER TIMING AND WORD
* signoff gives the deck vdd and the parameters of a row's at, so the corner is chosen by supply (1.08 V ss,
* 1.2 V tt, 1.32 V ff) and a crossing row passes its own window. The GAIN word is the one that calibration
* takes with these Vref taps: 3 at tt and 7 at ff, and 0 at ss, where even GAIN 0 gives more than the full
* scale.
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
.param gain_word = {vdd < 1.14 ? 0 : vdd < 1.26 ? 3 : 7}
.param ramp_time = 3n
.param start = 0.2n
.param edge = 40p

* SOURCES
IREF iref 0 10u
VIN vin 0 0.36
* The gate's DC sources are zero in the transient and close the gate for the operating point.
VS s_pulse s_pulse_dc pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd} {start + window - edge / 2} {vdd}
+ {start + window + edge / 2} 0)
VSB s_pulse_b s_pulse_b_dc pwl(0 {vdd} {start - edge / 2} {vdd} {start + edge / 2} 0 {start + window - edge / 2} 0
+ {start + window + edge / 2} {vdd})
VSDC s_pulse_dc 0 0
VSBDC s_pulse_b_dc 0 0
VB boost 0 pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vdd} {start + window / 2 - edge / 2} {vdd}
+ {start + window / 2 + edge / 2} 0)
VBB boost_b 0 pwl(0 {vdd} {start - edge / 2} {vdd} {start + edge / 2} 0 {start + window / 2 - edge / 2} 0
+ {start + window / 2 + edge / 2} {vdd})
VG3 g3 0 {gain_word >= 8 ? vdd : 0}
VG2 g2 0 {(gain_word % 8) >= 4 ? vdd : 0}
VG1 g1 0 {(gain_word % 4) >= 2 ? vdd : 0}
VG0 g0 0 {(gain_word % 2) >= 1 ? vdd : 0}
* OFFSET 15, the top word
V3 offset3 0 {vdd}
V2 offset2 0 {vdd}
V1 offset1 0 {vdd}
V0 offset0 0 {vdd}

XDUT vin s_pulse s_pulse_b boost boost_b iref g3 g2 g1 g0 ramp vdd 0 sample_ramp
XOT offset3 offset2 offset1 offset0 vref vdd 0 offset_trim

* KLU takes the extracted offset_trim's resistor network in a fraction of the default solver's time
.option klu

.ic v(ramp)={vdd}
.tran 5p {start + window + ramp_time}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* SETTLED NODE at both ends of the range, gate closed and boost off
* The supply is kept as a variable, because the operating point opens a new plot.
op
let supply = v(vdd)
let negative = -supply
set supply_value = $&supply
set negative_value = $&negative
alter vsdc dc = $supply_value
alter vsbdc dc = $negative_value
dc vin 0.02 0.36 0.34
let vin = v(vin)
let settled = v(ramp)
let vref = v(vref)
wrdata top_held.txt vin settled vref
alter vsdc dc = 0
alter vsbdc dc = 0

* ONE WINDOW AND THE RAMP AFTER IT
run
let vin = v(vin)
let time_window = v(s_pulse)
let ramp = v(ramp)
let vref = v(vref)
wrdata top_ramp.txt vin time_window ramp vref
.endc

.end
