Blocks
======

reference_time_generator
------------------------

The time-domain reference ladder of the converter (Katic et al., section 2). CLK_REF enters a chain of 32
inverter_tap stages. Each even output (2, 4 ... 32) drives a rising-edge pulse generator, so the rising
edge of CLK_REF gives 16 reference pulses one tap apart. REF[15] comes from output 2 and is the earliest,
REF[0] comes from output 32 and is the latest.

=========  =========  ==================================================
port       direction  function
=========  =========  ==================================================
CLK_REF    input      ladder clock, Metal3 at the left edge
REF[15:0]  output     reference pulses, active high, Metal3 above each pulse generator
VDD        supply     Metal1, the band between the two rows
VSS        ground     Metal1, the outer rails of both rows
=========  =========  ==================================================

Circuit
~~~~~~~

Every ladder output drives the next stage and two inverter_tap inputs, which is the load of the
inverter_tap delay bench. On an even output the two inputs are the pulse generator's buffers, and on an odd
output they are two dummy stages. The last output drives a stand-in for a 33rd stage, so that it sees the
same load as the others.

Each pulse generator splits into a start path and an end path from its two buffers:

- Start path: one inverter_tap stage, which gives a rising edge to the B inputs of the NAND.
- End path: three inverter_tap stages and one pulse_inverter, which give a falling edge to the A inputs.
  The first stage also drives a pulse_inverter dummy.
- The NAND is two pulse_nand cells in parallel, and a pulse_inverter drives REF.

The pulse width is the delay difference between the two paths. Because the end path is made of the
ladder's own inverters, the width follows the tap delay over PVT. REF[0] has the same start path, but its
end path leaves out two inverter_tap stages, so the pulse ends about half a tap earlier (finding 1 of the
design review). Its first end-path stage drives two pulse_inverter dummies instead of one, because with
one dummy the quarter-tap pulse collapses on the extracted block (0.09 T_tap at tt).

The NAND and the output driver use the 0.13 um channel, so that they are fast against the short REF[0]
pulse. Their delays cancel between the start and the end of every pulse, except for the NAND's rise and
fall asymmetry.

Layout
~~~~~~

Each tap pair and its pulse generator form one slot of two rows. The rows are mirrored about a shared VDD
band. The lower row holds the two ladder stages, the odd-tap dummies, the two buffers and the start stage.
The upper row holds the end path, the NAND pair (the second one mirrored, so that the B inputs meet) and
the output driver. All 16 slots have the width of the longest one and are placed side by side, so that every
tap wire has the same length and the same loads. REF[0]'s slot places its second dummy where the end-path
stages of the other slots sit.

Each net is a Metal3 track over the cells, reached from each pin by a Via1, a vertical Metal2 stub and a
Via2. The router picks the track nearest to the pins that clears the other nets' Metal2 by the spacing
rule. Metal2 straps at both ends join the VSS rails. The block is 257.8 um by 9.1 um (2346 um2).

Figures
~~~~~~~

The bench (benches/reference_time_generator_pulses.sp) drives CLK_REF through two inverter_tap stages and
loads every REF with a pulse_nand input. gibladder.pulses reads the waveforms and prints the figures. Times
are at VDD/2, and the starts are taken from the rising edge of CLK_REF.

The table comes from ``signoff sim signoff/pulse_adc.toml ref_pulses --corner CORNER`` (signoff 1.6c) on the
netlist extracted with RC parasitics, at commit 84b3965.

=======  ============  ===========  ==============  ============  ===================  ==========
corner   tap_delay_ps  spread (ps)  REF[15] start   REF[15:1]     REF[15:1] width      REF[0]
                                    (ps)            width (ps)    / T_tap              width / T_tap
=======  ============  ===========  ==============  ============  ===================  ==========
tt       275.1         6.8          464.8           199.0..200.0  0.723..0.727         0.363
ss       427.8         11.1         731.7           316.5..318.0  0.740..0.743         0.357
ff       187.9         4.5          313.7           132.9..133.8  0.707..0.712         0.359
=======  ============  ===========  ==============  ============  ===================  ==========

The plan's targets are T_tap = 250, 390 and 168 ps. The extracted ladder is 10 % slower at tt, mostly from
the tap wires, which run the width of a slot (16.1 um).

The spread is set by the last spacing (REF[1] to REF[0]), which is about 6 ps longer than the others at tt.
The short REF[0] pulse starts later at the output, because its NAND output has less time to fall.

The widths of REF[15:1] stay within 0.70 to 0.75 T_tap at the three corners. REF[0] is 0.36 T_tap, not the
plan's 0.25, so it ends 0.36 T_tap rather than half a tap before the others. This is listed as
miss:ref0_quarter_tap. The latch 0 window W_in + W_ref0 - 2 delta would then be about 1.14 T_tap, above its
window of 0.9 to 1.1. Faster pulse-shaping gates, with a shorter NAND output net, are needed before REF[0]
can sit at a quarter tap with margin from the collapse.

The 40-sample mismatch run of this bench has not been made yet (``make figures`` runs it). One extracted
run takes about 4 minutes on one core.

Checks
~~~~~~

tests/test_ladder_hand.py runs the bench on the schematic netlists at tt:

- The tap delay agrees with the inverter_tap delay bench within 5 % (267.8 ps against 271.7 ps), because
  both load every stage with the next stage and two inverter inputs.
- The widths of REF[15:1] are 0.75 T_tap within 0.08, a count of one and a half inverter delays out of the
  two in a tap.
- The REF[15] and REF[0] starts agree with ngspice's own measures within 1 ps.
- REF[0] is held at 0.25 T_tap and its end half a tap early. Both cases fail with the two-dummy REF[0]
  (0.45 T_tap on the schematic) and are kept as expected failures under miss:ref0_quarter_tap.

The planted fault tap_short (tests/faults/tap_short.patch) routes TAP5 and TAP6 as one net in the layout
generator, and signoff's lvs must fail on it.
