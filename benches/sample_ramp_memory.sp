* sample_ramp memory: five conversions 12.5 ns apart, written for gibladder.benches.sample_ramp memory
* The first conversion starts the node at VDD and only sets the state.

VDD vdd 0 {vdd}

* CORNER TIMING AND LEVELS
* signoff gives the deck only vdd, so the corner is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff).
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
* The level is the highest Vref that keeps 0.18 V across the ramp mirror.
.param level = {vdd - 0.18}
.param gain_word = {vdd < 1.14 ? 1 : vdd < 1.26 ? 7 : 14}
.param period = 12.5n
.param start = 0.5n
.param edge = 40p
.param low = 0.02
.param high = 0.36

* SOURCES
IREF iref 0 10u
VL level 0 {level}
VIN vin 0 pwl(0 {low} {2 * period + 0.1n} {low} {2 * period + 0.2n} {high} {4 * period + 0.1n} {high}
+ {4 * period + 0.2n} {low})
VS s_pulse 0 pulse(0 {vdd} {start - edge / 2} {edge} {edge} {window - edge} {period})
VSB s_pulse_b 0 pulse({vdd} 0 {start - edge / 2} {edge} {edge} {window - edge} {period})
VB boost 0 pulse(0 {vdd} {start - edge / 2} {edge} {edge} {window / 2 - edge} {period})
VBB boost_b 0 pulse({vdd} 0 {start - edge / 2} {edge} {edge} {window / 2 - edge} {period})
VG3 g3 0 {gain_word >= 8 ? vdd : 0}
VG2 g2 0 {(gain_word % 8) >= 4 ? vdd : 0}
VG1 g1 0 {(gain_word % 4) >= 2 ? vdd : 0}
VG0 g0 0 {(gain_word % 2) >= 1 ? vdd : 0}

XDUT vin s_pulse s_pulse_b boost boost_b iref g3 g2 g1 g0 ramp vdd 0 sample_ramp

.ic v(ramp)={vdd}
.tran 5p {5 * period}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let vin = v(vin)
let time_window = v(s_pulse)
let ramp = v(ramp)
let level = v(level)
wrdata ramp_memory.txt vin time_window ramp level
.endc

.end
