* comparator input offset at the 0.90 V level
* VSTEP is in mV, through a gain of 1/1000 onto INN. Y is read rather than OUT, because a DC solution may
* start with the latch set.

.param level = 0.90
.param ibias = 2.5u

VDD vdd 0 {vdd}
IB vdd ibias {ibias}
VR rst_b 0 {vdd}
EHALF half 0 vdd 0 0.5
VINP inp 0 {level}
VSTEP step 0 0
EDIFF inn inp step 0 1m

XDUT inp inn rst_b ibias out vdd 0 comparator

.control
dc VSTEP -40 40 0.05
meas dc offset_mv when v(xdut.xd.y) = v(half) rise=1
let offset_magnitude_mv = abs(offset_mv)
print offset_magnitude_mv
.endc

.end
