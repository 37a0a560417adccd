* comparator threshold stage trip point on node x
* Node x is swept down from VDD with the pair held off, and x_trip is where Y rises through half the supply.

VDD vdd 0 {vdd}
IB vdd ibias 2.5u
VR rst_b 0 {vdd}
VINP inp 0 0
VINN inn 0 0
VX x 0 {vdd}
EHALF half 0 vdd 0 0.5

.control
dc VX 1.2 0.3 -1m
meas dc x_trip find v(x) when v(xd.y) = v(half) rise=1
.endc

.end
