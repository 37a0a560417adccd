* comparator kickback: two conversions 12.5 ns apart, for gibladder.benches.comparator kickback
* The ramp node of comparator B is held at its start level during the reset. Its ramp runs on to 50 mV above
* VDD, so that it is still straight half a nanosecond after the edge at ss.

* CORNER SLOPE AND WINDOW
.param slope = {vdd < 1.14 ? 51.47e6 : vdd < 1.26 ? 80e6 : 117.17e6}
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
.param period = 12.5n
.param start = 0.5n
.param edge = 40p
.param fall = 0.3n
.param level = 0.90
.param lead = 2n
.param top = {vdd - 0.1}
.param ibias = 2.5u
.param string = 15k
.param node = 856f
.param iramp = {slope * node}
.param run = {(top - level) / slope + lead}
.param charge = {(vdd + 0.05 - level) / slope + lead}

* SUPPLIES, BIAS AND RESET
VDD vdd 0 {vdd}
IA vdd ibias_a {ibias}
IB vdd ibias_b {ibias}
VR rst_b 0 pulse({vdd} 0 {start - edge / 2} {edge} {edge} {window - edge} {period})
ER rst 0 vdd rst_b 1

* A: IDEAL SOURCES
VLA level_a 0 {level}
VRA ramp_a 0 pwl(
+ 0 {top}
+ {start} {top} {start + fall} {level - slope * lead}
+ {start + window} {level - slope * lead} {start + window + run} {top}
+ {start + period} {top} {start + period + fall} {level - slope * lead}
+ {start + period + window} {level - slope * lead} {start + period + window + run} {top}
+ )
XA level_a ramp_a rst_b ibias_a out_a vdd 0 comparator

* B: THE TAP STRING'S IMPEDANCE AND A CHARGED RAMP NODE
VLB level_b 0 {level}
RLB level_b vref_b {string}
VSTART ramp_start 0 {level - slope * lead}
SHOLD ramp_b ramp_start rst 0 hold
.model hold sw(vt={vdd / 2} vh=0.1 ron=100 roff=1e12)
CRAMP ramp_b 0 {node}
IRAMP 0 ramp_b pwl(
+ 0 0
+ {start + window} 0 {start + window + 10p} {iramp} {start + window + charge} {iramp}
+ {start + window + charge + 10p} 0
+ {start + period + window} 0 {start + period + window + 10p} {iramp}
+ {start + period + window + charge} {iramp} {start + period + window + charge + 10p} 0
+ )
XB vref_b ramp_b rst_b ibias_b out_b vdd 0 comparator
CA out_a 0 5f
CB out_b 0 5f

.ic v(ramp_b)={top}
.tran 5p {start + 2 * period - 1n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let supply = v(vdd)
let reset_b = v(rst_b)
let ramp_a = v(ramp_a)
let out_a = v(out_a)
let level_a = v(level_a)
let ramp_b = v(ramp_b)
let vref_b = v(vref_b)
let out_b = v(out_b)
let level_b = v(level_b)
wrdata comparator_kickback.txt supply reset_b ramp_a out_a level_a ramp_b vref_b out_b level_b
.endc

.end
