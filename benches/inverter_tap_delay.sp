* inverter_tap tap delay in a ladder chain

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)

* CHAIN
X0 clk s0 vdd 0 inverter_tap
X1 s0 s1 vdd 0 inverter_tap
X2 s1 s2 vdd 0 inverter_tap
X3 s2 s3 vdd 0 inverter_tap
X4 s3 s4 vdd 0 inverter_tap
X5 s4 s5 vdd 0 inverter_tap
X6 s5 s6 vdd 0 inverter_tap
X7 s6 s7 vdd 0 inverter_tap
X8 s7 s8 vdd 0 inverter_tap
X9 s8 s9 vdd 0 inverter_tap
X10 s9 s10 vdd 0 inverter_tap
X11 s10 s11 vdd 0 inverter_tap
X12 s11 s12 vdd 0 inverter_tap

* TAP LOADS
XL1A s1 l1a vdd 0 inverter_tap
XL1B s1 l1b vdd 0 inverter_tap
XL2A s2 l2a vdd 0 inverter_tap
XL2B s2 l2b vdd 0 inverter_tap
XL3A s3 l3a vdd 0 inverter_tap
XL3B s3 l3b vdd 0 inverter_tap
XL4A s4 l4a vdd 0 inverter_tap
XL4B s4 l4b vdd 0 inverter_tap
XL5A s5 l5a vdd 0 inverter_tap
XL5B s5 l5b vdd 0 inverter_tap
XL6A s6 l6a vdd 0 inverter_tap
XL6B s6 l6b vdd 0 inverter_tap
XL7A s7 l7a vdd 0 inverter_tap
XL7B s7 l7b vdd 0 inverter_tap
XL8A s8 l8a vdd 0 inverter_tap
XL8B s8 l8b vdd 0 inverter_tap
XL9A s9 l9a vdd 0 inverter_tap
XL9B s9 l9b vdd 0 inverter_tap
XL10A s10 l10a vdd 0 inverter_tap
XL10B s10 l10b vdd 0 inverter_tap
XL11A s11 l11a vdd 0 inverter_tap
XL11B s11 l11b vdd 0 inverter_tap

.tran 2p 8n

* four taps between s2 and s10, on the edge that a rising CLK_REF sends down the ladder (s2 falls)
.meas tran t_first when v(s2)='vdd/2' fall=1
.meas tran t_last when v(s10)='vdd/2' fall=1
.meas tran tap_delay_ps param='(t_last - t_first) / 4 * 1e12'

.end
