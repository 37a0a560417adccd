* mirror_array output currents with every output at 0.7 V
* IREF sinks 10 uA from REF.

VDD vdd 0 {vdd}
IREF ref 0 10u
VRAMP ramp 0 0.7
VSENSE0 out0 ramp 0
VSENSE1 out1 ramp 0
VSENSE2 out2 ramp 0
VSENSE3 out3 ramp 0
VSENSE4 out4 ramp 0

X1 ref out0 out1 out2 out3 out4 vdd mirror_array

.control
op
let reference_ua = 10
let out0_ua = i(VSENSE0) * 1e6
let out1_ua = i(VSENSE1) * 1e6
let out2_ua = i(VSENSE2) * 1e6
let out3_ua = i(VSENSE3) * 1e6
let out4_ua = i(VSENSE4) * 1e6
print reference_ua out0_ua out1_ua out2_ua out3_ua out4_ua
.endc

.end
