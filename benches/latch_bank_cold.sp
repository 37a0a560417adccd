* latch_bank words and margins at slow and cold, written for gibladder.benches.latch_bank words --codes 1,31,0

VDD vdd 0 {vdd}

* CORNER TIMING
* The row that reads this bench runs only at ss and -40 C, so the deck carries that crossing's ladder timing: the
* extracted reference_time_generator there gives a 358.2 ps tap and REF[15] 632.9 ps after CLK_REF. The capture
* follows REF[0] by the ss corner's 0.8 ns scaled by the tap delay.
.param tap = 358.2p
.param first = 632.9p
.param ref_ratio = 0.97
.param ref0_ratio = 0.40
.param settle = 0.66n

.param period = 12.5n
.param clock = 1n
.param edge = {0.15 * tap}
.param ref_width = {ref_ratio * tap}
.param ref0_width = {ref0_ratio * tap}
.param capture = {first + 15 * tap + ref0_width + settle}
.func ref_start(k) {first + (15 - k) * tap}

* CLOCKS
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
* Code 1 discharges latch 0 at the far end of the PRE_B line and code 31 latch 15 next to its drivers; the third
* conversion has no input, so its word shows both restores.
.param on0 = {clock + ref_start(0) - 0.05 * tap}
.param on1 = {clock + 1 * period + ref_start(15) - 0.05 * tap}
VIN in_pulse 0 pwl(0 0
+ {on0 - edge / 2} 0 {on0 + edge / 2} {vdd} {on0 + tap - edge / 2} {vdd} {on0 + tap + edge / 2} 0
+ {on1 - edge / 2} 0 {on1 + edge / 2} {vdd} {on1 + tap - edge / 2} {vdd} {on1 + tap + edge / 2} 0)

XDUT clk_ref clk_smpl in_pulse
+ ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 latch_bank

.option klu
.tran 5p {clock + 2 * period + capture + 1.1n}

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
