* offset_trim kickback: five comparator conversions 12.5 ns apart on Vref at OFFSET word 8, for gibladder.benches.offset_trim kick
* The ramp node is held at its start level during the reset. The run ends 1 ns after the fifth crossing,
* before the comparator decides, because only the decisions ahead of a crossing move Vref at it.

* CORNER SLOPE AND WINDOW
* signoff gives the deck only vdd, so the corner is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff).
.param slope = {vdd < 1.14 ? 51.47e6 : vdd < 1.26 ? 80e6 : 117.17e6}
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
.param period = 12.5n
.param start = 0.5n
.param edge = 40p
.param ibias = 2.5u
.param node = 856f
.param iramp = {slope * node}
.param top = {vdd + 0.05}
.param after = 1n

* RAMP LENGTHS
* The start levels are taken from tap 8, 59 of the 80 segments up the string. Each ramp is charged to
* 50 mV above VDD, or until 0.5 ns before the next reset where the slow corner's long ramps run out of time.
.param level = {vdd * 59 / 80}
.param settle = 0.5n
.param r1 = 5n
.param r2 = 0.3n
.param r3 = 2n
.param r4 = 0.3n
.param r5 = 5n
.param c1 = {min((top - level) / slope + r1, period - window - settle)}
.param c2 = {min((top - level) / slope + r2, period - window - settle)}
.param c3 = {min((top - level) / slope + r3, period - window - settle)}
.param c4 = {min((top - level) / slope + r4, period - window - settle)}

* SUPPLIES, BIAS AND RESET
VDD vdd 0 {vdd}
IB vdd ibias {ibias}
VR rst_b 0 pulse({vdd} 0 {start - edge / 2} {edge} {edge} {window - edge} {period})
ER rst 0 vdd rst_b 1

* WORD 8
V3 offset3 0 {vdd}
V2 offset2 0 0
V1 offset1 0 0
V0 offset0 0 0

XT offset3 offset2 offset1 offset0 vref vdd 0 offset_trim

* RAMP
* The start level steps to the next conversion's 1 ns before its reset, while the hold switch is open.
VSTART ramp_start 0 pwl(
+ 0 {level - slope * r1}
+ {start + 1 * period - 1n} {level - slope * r1} {start + 1 * period - 1n + 10p} {level - slope * r2}
+ {start + 2 * period - 1n} {level - slope * r2} {start + 2 * period - 1n + 10p} {level - slope * r3}
+ {start + 3 * period - 1n} {level - slope * r3} {start + 3 * period - 1n + 10p} {level - slope * r4}
+ {start + 4 * period - 1n} {level - slope * r4} {start + 4 * period - 1n + 10p} {level - slope * r5}
+ )
SHOLD ramp ramp_start rst 0 hold
.model hold sw(vt={vdd / 2} vh=0.1 ron=100 roff=1e12)
CRAMP ramp 0 {node}
IRAMP 0 ramp pwl(
+ 0 0
+ {start + 0 * period + window} 0 {start + 0 * period + window + 10p} {iramp}
+ {start + 0 * period + window + c1} {iramp} {start + 0 * period + window + c1 + 10p} 0
+ {start + 1 * period + window} 0 {start + 1 * period + window + 10p} {iramp}
+ {start + 1 * period + window + c2} {iramp} {start + 1 * period + window + c2 + 10p} 0
+ {start + 2 * period + window} 0 {start + 2 * period + window + 10p} {iramp}
+ {start + 2 * period + window + c3} {iramp} {start + 2 * period + window + c3 + 10p} 0
+ {start + 3 * period + window} 0 {start + 3 * period + window + 10p} {iramp}
+ {start + 3 * period + window + c4} {iramp} {start + 3 * period + window + c4 + 10p} 0
+ {start + 4 * period + window} 0 {start + 4 * period + window + 10p} {iramp}
+ )

XC vref ramp rst_b ibias out vdd 0 comparator
CO out 0 5f

.ic v(ramp)={top}
* KLU solves the extracted trim and comparator many times faster than the default solver
.option klu
* A 20 ps step keeps the crossing errors within 2 uV of those of a 5 ps step at tt, in under a third of the time.
.tran 20p {start + 4 * period + window + r5 + after}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time
let supply = v(vdd)
let reset_b = v(rst_b)
let ramp = v(ramp)
let vref = v(vref)
let level = v(vref) * 0 + v(vref)[0]
let out = v(out)
wrdata offset_kick.txt supply reset_b ramp level vref out
.endc

.end
