* reference_time_generator pulse starts and widths, written for gibladder.benches.reference_time_generator
* CLK_REF comes through two inverter_tap stages, so that the first tap sees a ladder edge.

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 0.5n 50p 50p 9.5n 20n)
XB1 clk clkb vdd 0 inverter_tap
XB2 clkb clk_ref vdd 0 inverter_tap

XDUT clk_ref ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0 vdd 0
+ reference_time_generator

* LATCH INPUT LOADS
XR15 ref15 vdd n15 vdd 0 pulse_nand
XR14 ref14 vdd n14 vdd 0 pulse_nand
XR13 ref13 vdd n13 vdd 0 pulse_nand
XR12 ref12 vdd n12 vdd 0 pulse_nand
XR11 ref11 vdd n11 vdd 0 pulse_nand
XR10 ref10 vdd n10 vdd 0 pulse_nand
XR9 ref9 vdd n9 vdd 0 pulse_nand
XR8 ref8 vdd n8 vdd 0 pulse_nand
XR7 ref7 vdd n7 vdd 0 pulse_nand
XR6 ref6 vdd n6 vdd 0 pulse_nand
XR5 ref5 vdd n5 vdd 0 pulse_nand
XR4 ref4 vdd n4 vdd 0 pulse_nand
XR3 ref3 vdd n3 vdd 0 pulse_nand
XR2 ref2 vdd n2 vdd 0 pulse_nand
XR1 ref1 vdd n1 vdd 0 pulse_nand
XR0 ref0 vdd n0 vdd 0 pulse_nand

.tran 4p 9.5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ref_pulses.txt v(clk_ref) v(ref15) v(ref14) v(ref13) v(ref12) v(ref11) v(ref10) v(ref9) v(ref8) v(ref7) v(ref6) v(ref5) v(ref4) v(ref3) v(ref2) v(ref1) v(ref0)
.endc

.end
