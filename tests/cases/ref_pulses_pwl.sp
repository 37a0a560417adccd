* PWL reference pulses that write the fixture tests/cases/ref_pulses_pwl.txt
* Run ngspice -b ref_pulses_pwl.sp in tests/cases to write it again.
* CLK_REF crosses vdd/2 at 110 ps. Every edge is a 20 ps ramp with its crossing in the middle.
* REF[13] starts 230 ps after REF[14] and REF[6] 270 ps after REF[7]. The other spacings are 250 ps.
* REF[14] is 200 ps wide, REF[3] 180 ps and REF[0] 62.5 ps. The other pulses are 190 ps wide.

.param vdd=1.2

VCLK clk_ref 0 pwl(0 0 100p 0 120p {vdd})

* REFERENCE PULSES
VREF15 ref15 0 pwl(0 0 400p 0 420p {vdd} 590p {vdd} 610p 0)
VREF14 ref14 0 pwl(0 0 650p 0 670p {vdd} 850p {vdd} 870p 0)
VREF13 ref13 0 pwl(0 0 880p 0 900p {vdd} 1070p {vdd} 1090p 0)
VREF12 ref12 0 pwl(0 0 1130p 0 1150p {vdd} 1320p {vdd} 1340p 0)
VREF11 ref11 0 pwl(0 0 1380p 0 1400p {vdd} 1570p {vdd} 1590p 0)
VREF10 ref10 0 pwl(0 0 1630p 0 1650p {vdd} 1820p {vdd} 1840p 0)
VREF9 ref9 0 pwl(0 0 1880p 0 1900p {vdd} 2070p {vdd} 2090p 0)
VREF8 ref8 0 pwl(0 0 2130p 0 2150p {vdd} 2320p {vdd} 2340p 0)
VREF7 ref7 0 pwl(0 0 2380p 0 2400p {vdd} 2570p {vdd} 2590p 0)
VREF6 ref6 0 pwl(0 0 2650p 0 2670p {vdd} 2840p {vdd} 2860p 0)
VREF5 ref5 0 pwl(0 0 2900p 0 2920p {vdd} 3090p {vdd} 3110p 0)
VREF4 ref4 0 pwl(0 0 3150p 0 3170p {vdd} 3340p {vdd} 3360p 0)
VREF3 ref3 0 pwl(0 0 3400p 0 3420p {vdd} 3580p {vdd} 3600p 0)
VREF2 ref2 0 pwl(0 0 3650p 0 3670p {vdd} 3840p {vdd} 3860p 0)
VREF1 ref1 0 pwl(0 0 3900p 0 3920p {vdd} 4090p {vdd} 4110p 0)
VREF0 ref0 0 pwl(0 0 4150p 0 4170p {vdd} 4212.5p {vdd} 4232.5p 0)

.tran 100p 4.4n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ref_pulses_pwl.txt v(clk_ref) v(ref15) v(ref14) v(ref13) v(ref12) v(ref11) v(ref10) v(ref9) v(ref8) v(ref7) v(ref6) v(ref5) v(ref4) v(ref3) v(ref2) v(ref1) v(ref0)
.endc

.end
