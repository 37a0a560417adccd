* mirror_array output ratios over the ramp output range

VDD vdd 0 {vdd}
IREF ref 0 10u
VRAMP ramp 0 0.5
VSENSE0 out0 ramp 0
VSENSE1 out1 ramp 0
VSENSE2 out2 ramp 0
VSENSE3 out3 ramp 0
VSENSE4 out4 ramp 0

X1 ref out0 out1 out2 out3 out4 vdd mirror_array

.control
dc VRAMP 0.5 0.9 0.01

* UNIT COUNTS
let reference_units = 5
let out0_units = 7
let out1_units = 1
let out2_units = 2
let out3_units = 4
let out4_units = 8

* ERRORS OVER THE SWEEP
let unit_current = 10u / reference_units
let ratio_error_out0_pct = vecmax(abs(i(VSENSE0) / (out0_units * unit_current) - 1)) * 100
let ratio_error_out1_pct = vecmax(abs(i(VSENSE1) / (out1_units * unit_current) - 1)) * 100
let ratio_error_out2_pct = vecmax(abs(i(VSENSE2) / (out2_units * unit_current) - 1)) * 100
let ratio_error_out3_pct = vecmax(abs(i(VSENSE3) / (out3_units * unit_current) - 1)) * 100
let ratio_error_out4_pct = vecmax(abs(i(VSENSE4) / (out4_units * unit_current) - 1)) * 100
let errors = vector(5)
let errors[0] = ratio_error_out0_pct
let errors[1] = ratio_error_out1_pct
let errors[2] = ratio_error_out2_pct
let errors[3] = ratio_error_out3_pct
let errors[4] = ratio_error_out4_pct
let ratio_error_worst_pct = vecmax(errors)

* REFERENCE
let vsg_reference_mv = (v(vdd)[0] - v(ref)[0]) * 1000

print ratio_error_out0_pct ratio_error_out1_pct ratio_error_out2_pct ratio_error_out3_pct ratio_error_out4_pct
print ratio_error_worst_pct vsg_reference_mv
.endc

.end
