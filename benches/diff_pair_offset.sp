* diff_pair input offset at a 0.8 V common mode
* VSTEP is in mV, through a gain of 1/1000 onto INP, so the measured crossing is already in mV.

VDD vdd 0 {vdd}
VDRAIN drain 0 {vdd - 0.3}
VSENSEP drain dp 0
VSENSEN drain dn 0
VINN inn 0 0.8
VSTEP step 0 0
EDIFF inp inn step 0 1m
ITAIL tail 0 20u

X1 inp inn dp dn tail 0 diff_pair

.control
dc VSTEP -30 30 0.05

* BALANCE POINT
let imbalance = i(VSENSEP) - i(VSENSEN)
meas dc offset_mv when imbalance = 0
meas dc tail_v find v(tail) when imbalance = 0
let offset_magnitude_mv = abs(offset_mv)
print offset_magnitude_mv
.endc

.end
