* comparator threshold stage and latch response to a falling node x
* Node x is driven down from VDD at the rate that the test sets, with the pair held off, after a reset that
* ends at 1 ns. The response is the time from x passing x_trip (0.793 V at tt) to OUT at half the supply.

.param start = 2n

VDD vdd 0 {vdd}
IB vdd ibias 2.5u
VR rst_b 0 pwl(0 0 1n 0 1.04n {vdd})
VINP inp 0 0
VINN inn 0 0
EHALF half 0 vdd 0 0.5
VTRIP trip 0 0.793
VX x 0 pwl(0 {vdd} {start} {vdd} {start + (vdd - 0.3) / rate} 0.3)

.tran 1p 6n

.control
run
meas tran x_at when v(x) = v(trip) fall=1
meas tran out_at when v(out) = v(half) fall=1
let response_ps = (out_at - x_at) * 1e12
print response_ps
.endc

.end
