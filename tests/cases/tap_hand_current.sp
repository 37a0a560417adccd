* inverter_tap drive currents for the hand estimate of the tap delay
* Gate at full swing, drain held at the start and at the middle of an output transition.

VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
VLOW low 0 0
VNFULL nfull 0 {vdd}
VNHALF nhalf 0 {vdd / 2}
VPFULL pfull 0 0
VPHALF phalf 0 {vdd / 2}

XNFULL high nfull vdd 0 inverter_tap
XNHALF high nhalf vdd 0 inverter_tap
XPFULL low pfull vdd 0 inverter_tap
XPHALF low phalf vdd 0 inverter_tap

.control
set num_threads=1
op
let in_full = abs(i(VNFULL))
let in_half = abs(i(VNHALF))
let ip_full = abs(i(VPFULL))
let ip_half = abs(i(VPHALF))
print in_full in_half ip_full ip_half
.endc

.end
