* comparator delay, saturated delay, reset and power: ten conversions 12.5 ns apart, for gibladder.benches.comparator
* In the tenth period the 0.90 V ramp stays at its top, because 0.3 V above its own Vref would exceed the ss
* supply, and that conversion is not read on the 0.90 V side.

* CORNER SLOPE AND WINDOW
* signoff gives the deck only vdd, so the corner is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff). The
* slope is 80 mV/ns at tt, scaled by the extracted tap delay (277.7, 431.6 and 189.6 ps).
.param slope = {vdd < 1.14 ? 51.47e6 : vdd < 1.26 ? 80e6 : 117.17e6}
.param window = {vdd < 1.14 ? 3.1n : vdd < 1.26 ? 2.0n : 1.3n}
.param period = 12.5n
.param start = 0.5n
.param edge = 40p
.param fall = 0.3n
.param high = 0.90
.param low = 0.75
.param top = {vdd - 0.1}
.param ibias = 2.5u

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VHI vdd vdd_hi 0
VLO vdd vdd_lo 0
IHI vdd_hi ibias_hi {ibias}
ILO vdd_lo ibias_lo {ibias}
VREFHI level_hi 0 {high}
VREFLO level_lo 0 {low}
VR rst_b 0 pulse({vdd} 0 {start - edge / 2} {edge} {edge} {window - edge} {period})

* RAMPS
* One source makes the ramp of the 0.90 V comparator; the other is the same waveform 0.15 V lower until the
* tenth reset, when the shift lifts it to 0.3 V above its own Vref within the first 0.3 ns.
.param r1 = 5n
.param r2 = 0.3n
.param r3 = 2n
.param r4 = 0.3n
.param r5 = 5n
.param r6 = 1n
.param r7 = 0.5n
.param r8 = 3n
.param above = 30m
.param far = 0.3
VRAMP ramp_hi 0 pwl(
+ 0 {top}
+ {start + 0 * period} {top} {start + 0 * period + fall} {high - slope * r1}
+ {start + 0 * period + window} {high - slope * r1} {start + 0 * period + window + (top - high) / slope + r1} {top}
+ {start + 1 * period} {top} {start + 1 * period + fall} {high - slope * r2}
+ {start + 1 * period + window} {high - slope * r2} {start + 1 * period + window + (top - high) / slope + r2} {top}
+ {start + 2 * period} {top} {start + 2 * period + fall} {high - slope * r3}
+ {start + 2 * period + window} {high - slope * r3} {start + 2 * period + window + (top - high) / slope + r3} {top}
+ {start + 3 * period} {top} {start + 3 * period + fall} {high - slope * r4}
+ {start + 3 * period + window} {high - slope * r4} {start + 3 * period + window + (top - high) / slope + r4} {top}
+ {start + 4 * period} {top} {start + 4 * period + fall} {high - slope * r5}
+ {start + 4 * period + window} {high - slope * r5} {start + 4 * period + window + (top - high) / slope + r5} {top}
+ {start + 5 * period} {top} {start + 5 * period + fall} {high - slope * r6}
+ {start + 5 * period + window} {high - slope * r6} {start + 5 * period + window + (top - high) / slope + r6} {top}
+ {start + 6 * period} {top} {start + 6 * period + fall} {high - slope * r7}
+ {start + 6 * period + window} {high - slope * r7} {start + 6 * period + window + (top - high) / slope + r7} {top}
+ {start + 7 * period} {top} {start + 7 * period + fall} {high - slope * r8}
+ {start + 7 * period + window} {high - slope * r8} {start + 7 * period + window + (top - high) / slope + r8} {top}
+ {start + 8 * period} {top} {start + 8 * period + fall} {high + above}
+ {start + 8 * period + window} {high + above} {start + 8 * period + window + (top - high - above) / slope} {top}
+ {start + 9 * period} {top} {start + 10 * period} {top}
+ )
VSHIFT shift 0 pwl(0 {low - high} {start + 9 * period} {low - high} {start + 9 * period + fall} {low + far - top})
ESHIFT ramp_lo shift ramp_hi 0 1

XHI level_hi ramp_hi rst_b ibias_hi out_hi vdd_hi 0 comparator
XLO level_lo ramp_lo rst_b ibias_lo out_lo vdd_lo 0 comparator
CHI out_hi 0 5f
CLO out_lo 0 5f

.tran 5p {start + 10 * period}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let supply = v(vdd)
let reset_b = v(rst_b)
let ramp_hi = v(ramp_hi)
let out_hi = v(out_hi)
let x_hi = v(xhi.x)
let level_hi = v(level_hi)
let i_hi = i(VHI)
let ramp_lo = v(ramp_lo)
let out_lo = v(out_lo)
let x_lo = v(xlo.x)
let level_lo = v(level_lo)
let i_lo = i(VLO)
wrdata comparator_delay.txt supply reset_b ramp_hi out_hi x_hi level_hi i_hi ramp_lo out_lo x_lo level_lo i_lo
.endc

.end
