* latch_bank words and margins over six back-to-back conversions, written for gibladder.benches.latch_bank words

VDD vdd 0 {vdd}

* CORNER TIMING
* signoff gives the deck only vdd, so the corner's timing is chosen by supply (1.08 V ss, 1.2 V tt, 1.32 V ff).
.param tap = {vdd < 1.14 ? 431.6p : vdd < 1.26 ? 277.7p : 189.6p}
.param first = {vdd < 1.14 ? 736.2p : vdd < 1.26 ? 467.8p : 315.7p}
.param ref_ratio = {vdd < 1.14 ? 0.92 : vdd < 1.26 ? 0.90 : 0.89}
.param ref0_ratio = {vdd < 1.14 ? 0.38 : vdd < 1.26 ? 0.38 : 0.37}
.param settle = {vdd < 1.14 ? 0.8n : vdd < 1.26 ? 0.5n : 0.35n}

.param period = 12.5n
.param clock = 1n
.param edge = {0.15 * tap}
.param ref_width = {ref_ratio * tap}
.param ref0_width = {ref0_ratio * tap}
.param capture = {first + 15 * tap + ref0_width + settle}
.func ref_start(k) {first + (15 - k) * tap}

* CLOCKS
* Both clocks come from sources at the bank's ports, so that their 50% points fall exactly where the timing
* puts them, whatever the load of the bank's inputs.
VCLKREF clk_ref 0 pulse(0 {vdd} {clock - edge / 2} {edge} {edge} {period / 2 - edge} {period})
VCLKSMPL clk_smpl 0 pulse(0 {vdd} {clock + capture - edge / 2} {edge} {edge} {period / 2 - edge} {period})

* REFERENCE PULSES
VREF15 ref15 0 pulse(0 {vdd} {clock + ref_start(15) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF14 ref14 0 pulse(0 {vdd} {clock + ref_start(14) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF13 ref13 0 pulse(0 {vdd} {clock + ref_start(13) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF12 ref12 0 pulse(0 {vdd} {clock + ref_start(12) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF11 ref11 0 pulse(0 {vdd} {clock + ref_start(11) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF10 ref10 0 pulse(0 {vdd} {clock + ref_start(10) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF9 ref9 0 pulse(0 {vdd} {clock + ref_start(9) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF8 ref8 0 pulse(0 {vdd} {clock + ref_start(8) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF7 ref7 0 pulse(0 {vdd} {clock + ref_start(7) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF6 ref6 0 pulse(0 {vdd} {clock + ref_start(6) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF5 ref5 0 pulse(0 {vdd} {clock + ref_start(5) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF4 ref4 0 pulse(0 {vdd} {clock + ref_start(4) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF3 ref3 0 pulse(0 {vdd} {clock + ref_start(3) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF2 ref2 0 pulse(0 {vdd} {clock + ref_start(2) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF1 ref1 0 pulse(0 {vdd} {clock + ref_start(1) - edge / 2} {edge} {edge} {ref_width - edge} {period})
VREF0 ref0 0 pulse(0 {vdd} {clock + ref_start(0) - edge / 2} {edge} {edge} {ref0_width - edge} {period})

* INPUT PULSE
* The codes are none, 11, 14, 11, 1 and 31. An odd code 2k+1 covers REF[k] alone and starts 0.05 T_tap
* before it. An even code 2k starts half a tap into REF[k] and ends half a tap into REF[k-1].
.param on1 = {clock + 1 * period + ref_start(5) - 0.05 * tap}
.param on2 = {clock + 2 * period + ref_start(7) + 0.5 * tap}
.param on3 = {clock + 3 * period + ref_start(5) - 0.05 * tap}
.param on4 = {clock + 4 * period + ref_start(0) - 0.05 * tap}
.param on5 = {clock + 5 * period + ref_start(15) - 0.05 * tap}
VIN in_pulse 0 pwl(0 0
+ {on1 - edge / 2} 0 {on1 + edge / 2} {vdd} {on1 + tap - edge / 2} {vdd} {on1 + tap + edge / 2} 0
+ {on2 - edge / 2} 0 {on2 + edge / 2} {vdd} {on2 + tap - edge / 2} {vdd} {on2 + tap + edge / 2} 0
+ {on3 - edge / 2} 0 {on3 + edge / 2} {vdd} {on3 + tap - edge / 2} {vdd} {on3 + tap + edge / 2} 0
+ {on4 - edge / 2} 0 {on4 + edge / 2} {vdd} {on4 + tap - edge / 2} {vdd} {on4 + tap + edge / 2} 0
+ {on5 - edge / 2} 0 {on5 + edge / 2} {vdd} {on5 + tap - edge / 2} {vdd} {on5 + tap + edge / 2} 0)

XDUT clk_ref clk_smpl in_pulse
+ ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 latch_bank

* seven CLK_REF rises, the last one only for the restore after the sixth conversion
* KLU solves the extracted bank about five times faster than the default solver, with the same waveforms
.option klu
.tran 5p {clock + 6 * period + first}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let clk_ref = v(clk_ref)
let clk_smpl = v(clk_smpl)
let ref15 = v(ref15)
let pre_b = v(xdut.pre_b)
let l15 = v(xdut.l15)
let l14 = v(xdut.l14)
let l13 = v(xdut.l13)
let l12 = v(xdut.l12)
let l11 = v(xdut.l11)
let l10 = v(xdut.l10)
let l9 = v(xdut.l9)
let l8 = v(xdut.l8)
let l7 = v(xdut.l7)
let l6 = v(xdut.l6)
let l5 = v(xdut.l5)
let l4 = v(xdut.l4)
let l3 = v(xdut.l3)
let l2 = v(xdut.l2)
let l1 = v(xdut.l1)
let l0 = v(xdut.l0)
let d15 = v(d15)
let d14 = v(d14)
let d13 = v(d13)
let d12 = v(d12)
let d11 = v(d11)
let d10 = v(d10)
let d9 = v(d9)
let d8 = v(d8)
let d7 = v(d7)
let d6 = v(d6)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let x15 = v(xdut.xl15.x)
let x14 = v(xdut.xl14.x)
let x13 = v(xdut.xl13.x)
let x12 = v(xdut.xl12.x)
let x11 = v(xdut.xl11.x)
let x10 = v(xdut.xl10.x)
let x9 = v(xdut.xl9.x)
let x8 = v(xdut.xl8.x)
let x7 = v(xdut.xl7.x)
let x6 = v(xdut.xl6.x)
let x5 = v(xdut.xl5.x)
let x4 = v(xdut.xl4.x)
let x3 = v(xdut.xl3.x)
let x2 = v(xdut.xl2.x)
let x1 = v(xdut.xl1.x)
let x0 = v(xdut.xl0.x)
wrdata latch_words.txt clk_ref clk_smpl ref15 pre_b
+ l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
.endc

.end
