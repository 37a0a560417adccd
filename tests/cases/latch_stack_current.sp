* dynamic_nand pull-down current for the hand estimate of the latch minimum overlap
* IN and REF at VDD and node x held at VDD/2, halfway through the swing that flips the latch.

VDD vdd 0 {vdd}
VX x 0 {vdd / 2}
XS vdd vdd vdd x vdd 0 dynamic_nand

.control
op
let i_stack = abs(i(VX))
print i_stack
.endc

.end
