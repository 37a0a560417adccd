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
  The first stage also drives a pulse_inverter dummy, and the second an inverter_tap and a pulse_inverter
  dummy.
- The NAND is two pulse_nand cells in parallel, and a pulse_inverter drives REF.

The pulse width is the delay difference between the two paths. Because the end path is made of the
ladder's own inverters and their inputs, the width follows the tap delay over PVT. REF[0] has the same
start path, but its end path leaves out the second and third stages, so its pulse ends half a tap earlier
than the others (finding 1 of the design review). The dummies on the second stage set that difference to
half a tap.

The plan asks for 0.75 and 0.25 T_tap. On the extracted block a REF[0] pulse below about 0.3 T_tap
collapses, because its NAND output has no time to reach the rail: with one end-path dummy REF[0] came out
at 0.09 T_tap, and with a faster start stage at 0.15 T_tap. REF[0]'s first stage therefore drives two
dummies, which keeps its pulse at 0.38 T_tap, and the second-stage dummies widen the others to 0.90 T_tap,
so that REF[0] still ends half a tap early. The input pulse must then be narrower than the plan's
0.75 T_tap + 2 delta by the same 0.15 T_tap, so that W_in + W_ref - 2 delta stays at 1.5 T_tap. The widths
are listed as miss:ref_pulse_widths.

The NAND and the output driver use the 0.13 um channel, so that they are fast against the short REF[0]
pulse. Their delays cancel between the start and the end of every pulse, except for the NAND's rise and
fall asymmetry.

Layout
~~~~~~

Each tap pair and its pulse generator form one slot of two rows. The rows are mirrored about a shared VDD
band. The lower row holds the two ladder stages, the odd-tap dummies, the two buffers and the start stage.
The upper row holds the end path, the NAND pair (the second one mirrored, so that the B inputs meet) and
the output driver. All 16 slots have the width of the longest one and are placed side by side, so that every
tap wire has the same length and the same loads. REF[0]'s slot places its second dummy where the second end-path
stage of the other slots sits.

Each net is a Metal3 track over the cells, reached from each pin by a Via1, a vertical Metal2 stub and a
Via2. The router picks the track nearest to the pins that clears the other nets' Metal2 by the spacing
rule. Metal2 straps at both ends join the VSS rails. The block is 315.0 um by 9.1 um (2866 um2).

Figures
~~~~~~~

The bench (benches/reference_time_generator_pulses.sp) drives CLK_REF through two inverter_tap stages, so
that the first tap sees a ladder edge, and loads every REF with a pulse_nand input in place of a latch's
reference gate. gibladder.benches.reference_time_generator reads the waveforms and prints the figures.
Times are at VDD/2, and the starts are taken from the rising edge of CLK_REF.

The table comes from ``signoff sim signoff/pulse_adc.toml ref_pulses --corner CORNER`` (signoff 1.6c) on the
netlist extracted with RC parasitics, at commit 8c22eb3.

======  ============  ===========  =============  ============  ============  =======  =============
corner  tap_delay_ps  spread (ps)  REF[15] start  REF[15:1]     REF[15:1]     REF[0]   REF[0] end
                                   (ps)           width (ps)    / T_tap       / T_tap  early / T_tap
======  ============  ===========  =============  ============  ============  =======  =============
tt      277.7         7.3          467.8          249.8..251.1  0.900..0.905  0.379    0.52
ss      431.6         11.0         736.2          397.2..399.6  0.921..0.926  0.376    0.55
ff      189.6         5.1          315.7          168.0..169.3  0.886..0.893  0.373    0.52
======  ============  ===========  =============  ============  ============  =======  =============

The plan's targets are T_tap = 250, 390 and 168 ps. The extracted ladder is 11 % slower at tt, mostly from
the tap wires, which run the width of a slot (19.4 um). The ratio of every width to T_tap moves by less
than 0.04 over the corners, and REF[0] ends 0.52 to 0.55 T_tap before the others, inside the window of 0.4
to 0.6 T_tap that latch 0 allows.

The spread is set by the last spacing (REF[1] to REF[0]), which is about 7 ps longer than the others at tt.
The short REF[0] pulse starts later at the output, because its NAND output has less time to fall.

With mismatch, ``signoff sim signoff/pulse_adc.toml ref_pulses --corner tt --samples 40`` at commit 8c22eb3
gives the ranges and the standard deviations over the 40 fixed-seed samples below. The two sd figures are
the standard deviations within one sample, over the 15 spacings and over the 15 widths of REF[15:1].

=====================  ===============  ==========
figure                 range            sigma
=====================  ===============  ==========
tap_delay_ps           275.9..280.3     1.2 ps
tap_spacing_sd_ps      3.8..9.8         1.4 ps
tap_delay_spread_ps    10.8..34.4       5.4 ps
ref15_start_ps         460.8..475.7     3.8 ps
ref0_start_ps          4604.9..4672.7   18.0 ps
ref_width_sd_ps        2.7..8.4         1.2 ps
ref_width_min_ps       230.5..248.2     3.9 ps
ref_width_max_ps       255.6..271.4     3.8 ps
ref0_width_ps          70.4..127.0      11.8 ps
ref0_ratio             0.253..0.458     0.044
=====================  ===============  ==========

A single tap spacing therefore varies by about 6 ps (one sigma), 0.04 of the 139 ps LSB in time, and the
start of REF[0] wanders by 18 ps from the sum of all 15 spacings. REF[0] formed in every sample, and its
width is the least steady figure of the block (sigma 0.044 T_tap), because it sits near the width where the
pulse collapses.

Checks
~~~~~~

tests/test_ladder_hand.py runs the bench on the schematic netlists at tt:

- The tap delay agrees with the inverter_tap delay bench within 5 % (267.8 ps against 271.7 ps), because
  both load every stage with the next stage and two inverter inputs.
- REF[0] ends half a tap, within 0.08 T_tap, before the others, which is the two end-path stages that it
  leaves out.
- The REF[15] and REF[0] starts agree with ngspice's own measures within 1 ps.
- The widths are held at the plan's 0.75 and 0.25 T_tap, a count of one and a half and one half of the two
  inverter delays in a tap. Both cases fail with this design (0.96 and 0.45 T_tap on the schematic) and are
  kept as expected failures under miss:ref_pulse_widths.

The planted fault tap_short (tests/faults/tap_short.patch) routes TAP5 and TAP6 as one net in the layout
generator, and signoff's lvs must fail on it.

latch_bank
----------

The time comparators of the converter (Katic et al., sections 2 and 3). Sixteen nand_latch cells share
IN_PULSE, and latch k takes REF[k]. A latch is precharged before every conversion, and discharges only if
the input pulse and its reference pulse overlap by at least delta. Sixteen dff cells capture the latch
outputs at the rising edge of CLK_SMPL, so D[k] is 0 for every latch that the input pulse overlapped and 1
for the rest.

==========  =========  ===============================================================
port        direction  function
==========  =========  ===============================================================
CLK_REF     input      ladder clock, whose rising edge starts the precharge pulse
CLK_SMPL    input      capture clock, rising edge
IN_PULSE    input      input pulse, active high, Metal4 at the root of the input tree
REF[15:0]   input      reference pulses, Metal3 in line with the ladder's REF outputs
D[15:0]     output     captured word, Metal3 over each flip-flop
VDD         supply     Metal1, the band between the two rows
VSS         ground     Metal1, the outer rails of both rows
==========  =========  ===============================================================

Circuit
~~~~~~~

The precharge pulse (the paper's CLK_REF,pulse) is a pulse_nand of CLK_REF and CLK_REF delayed and inverted
by two pulse_inverter stages and an inverter_tap, so it is active low for about three inverter delays after
each rising edge of CLK_REF. CLK_REF drives the NAND input next to the output, which is the faster one. Three
pulse_nand cells, four bank_predriver cells and four bank_driver cells in parallel carry the pulse to the 16
latches as PRE_B. CLK_SMPL reaches the 16 flip-flops through one bank_predriver and one bank_driver. The
precharge starts a whole sampling window after the capture of the previous word and must end before REF[15]
begins, which leaves it about 1.7 T_tap from the CLK_REF edge, and three gate delays of that go to the drivers.

The drivers are sized for the 0.13 pF of PRE_B (about half of it wiring), and for fast edges rather than for
the least delay. The reason is the slow and cold crossing (ss, 1.08 V, -40 C). There the short-channel
devices are about as slow as at ss and 125 C, while the ladder's long-channel taps are 17% faster, so the
precharge has the least time of any corner. Each stage drives at most about four times its own gate width, so
that the pulse reaches the rail on the line there. Only the last delay stage has the long channel, which
keeps the pulse short enough to end before REF[15] at that crossing and long enough for the restore at ff
(see the figures below).

The latch's series NMOS pair is 1.0 um each at 0.13 um, the widest that keeps the row height, and its
precharge PMOS 1.0 um. delta is set by node X's capacitance against the current of the series pair, and the
plan needs it between 0.175 and 0.23 T_tap. With 0.8 um devices and the extracted wiring of node X (about
3 fF) it came out near 0.25 T_tap.

Layout
~~~~~~

The bank has two rows, mirrored about a shared VDD band like the ladder. The lower row holds the latches and,
at the left end, the precharge pulse generator and the drivers of PRE_B and the capture clock. The upper row
holds the flip-flops. Latch k sits under the same slot as the ladder's REF[k], at the ladder's 19.42 um
pitch. With the ladder's origin placed 34.16 um to the right of the bank's, every REF[k] pin of the bank
lies at the x of the ladder's REF[k] pin, so each can be joined by one straight riser. Each flip-flop is
placed so that its D pin is directly above its latch's OUT pin, and a Metal5 riser joins them.

PRE_B and the capture clock are Metal4 lines along their rows, each reaching every cell's pin through a
Via3. IN_PULSE is a binary tree of Metal4 levels joined by Metal5 risers, with its root in the middle of the
bank. Every latch is the same length of Metal4 and Metal5 away from the root, so the input edge reaches
every latch at the same time. The block is 368.3 um by 9.1 um.

The planted fault latch_precharge_open (tests/faults/latch_precharge_open.patch) places REF[5]'s latch as a
copy whose precharge PMOS has lost the Metal1 strip from its drain to node X, and signoff's lvs must fail on
it.

Figures
~~~~~~~

The benches drive the extracted bank (parasitics = "rc"). latch_words and latch_delta run at the corners of
the specification, and place the reference pulses and the input pulse as ramps of 0.15 T_tap from 0 to
100%, on the timing of the extracted reference_time_generator (run at 8c22eb3): REF[15] starts 467.8,
736.2 and 315.7 ps after the CLK_REF edge at tt, ss and ff, one T_tap apart, 0.90, 0.92 and 0.89 T_tap
wide, and REF[0] 0.38 T_tap wide.
CLK_REF and CLK_SMPL come from sources at the bank's ports. gibladder.benches.latch_bank reads the
waveforms. The decks take the corner's timing from its supply, because signoff passes them nothing else.
latch_cold places its pulses in the same way on the timing of the slow and cold crossing.

latch_words (benches/latch_bank_words.sp) converts six times 12.5 ns apart: no input pulse, then codes 11,
14, 11, 1 and 31. An odd code 2k+1 puts the input pulse over REF[k] alone (from 0.05 T_tap before its start
to 0.95 T_tap after it), and an even code 2k over REF[k] and REF[k-1] (from 0.5 T_tap to 1.5 T_tap after the
start of REF[k]). CLK_SMPL rises 0.5, 0.8 and 0.35 ns after the end of REF[0]. D is read 1 ns after each
capture. The run goes on to the seventh precharge, so that the data also hold the restore of the latch
discharged in the last conversion. The margins are the least over the conversions:

- precharge: the start of REF[15] after PRE_B has risen to 90% of VDD;
- restore: the end of the precharge (PRE_B at VDD/2) after node X of every latch that the previous
  conversion discharged is back at 90% of VDD;
- capture settling: the CLK_SMPL edge after every latch output has entered the band within 10% of a rail
  in which it stays.

The table comes from ``signoff sim signoff/pulse_adc.toml latch_words --corner CORNER`` at commit d4717df.
``signoff run`` holds the same figures in the bank's four rows at every corner.

======  ===========  ==================  ================  ===================
corner  wrong words  precharge (ps)      restore (ps)      capture settle (ps)
======  ===========  ==================  ================  ===================
tt      0            88.3                66.4              280.2
ss      0            139.3               127.4             431.1
ff      0            62.3                31.6              197.6
======  ===========  ==================  ================  ===================

Every captured word was the expected one at every corner (65535, 65503, 65343, 65503, 65534 and 32767),
so a latch discharged in one conversion is fully precharged for the next, and REF[0] followed by REF[15]
leaves nothing behind. The whole precharge must fit between the CLK_REF edge and REF[15], 1.7 T_tap, and the
rows hold the precharge and restore margins each at 10 ps, so that neither can be traded for the other
unseen. ff leaves the restore the least room.

latch_cold (benches/latch_bank_cold.sp) holds the bank at the slow and cold crossing (ss, 1.08 V, -40 C),
where the precharge has the least time. It converts code 1, code 31 and no input 12.5 ns apart, so that
latch 0 at the far end of PRE_B and latch 15 next to its drivers are each restored once, and the third word
shows both. The deck carries that crossing's ladder timing, because its four rows run only there (ss with
``at = {temp = -40}``). The extracted reference_time_generator gives a tap of 358.2 ps there, REF[15] starting
632.9 ps after CLK_REF, pulses of 0.97 T_tap and REF[0] of 0.40 T_tap (``signoff sim signoff/pulse_adc.toml
ref_pulses --corner ss --at temp=-40`` at commit 7b59c7a). CLK_SMPL rises 0.66 ns after the end of REF[0],
the ss corner's 0.8 ns scaled by the tap. ``signoff sim signoff/pulse_adc.toml latch_cold --corner ss --at
temp=-40`` at commit d4717df gives the words 65534, 32767 and 65535, a precharge margin of 79.8 ps, a
restore margin of 69.1 ps and a capture settle margin of 300.8 ps.

latch_delta (benches/latch_bank_delta.sp) finds the smallest overlap that discharges latches 15, 8 and 0. Each
run converts twice. In the first conversion the input pulse rises inside REF[k] and outlasts it (the end
overlap, REF end minus IN start), and in the second it starts before REF[k] and falls inside it (the start
overlap). A coarse pass in steps of 0.08 T_tap brackets each overlap, and a fine pass steps through the
bracket in sevenths of that (3.2, 4.9 and 2.2 ps at tt, ss and ff). Every run of either pass writes its own
file. The figures are from ``signoff sim signoff/pulse_adc.toml latch_delta --corner CORNER`` at commit
d4717df, and the same overlaps came out at e465b8e, before the precharge drivers changed.

======  ======  ======  ======  ======  ======  ======  ==========  ===============
corner  end 15  start   end 8   start   end 0   start   delta (ps)  delta / T_tap
                15              8               0
======  ======  ======  ======  ======  ======  ======  ==========  ===============
tt      57.1    50.8    54.0    47.6    57.1    44.4    57.1        0.206
ss      88.8    83.9    88.8    78.9    93.7    74.0    93.7        0.217
ff      39.0    32.5    36.8    30.3    39.0    28.2    39.0        0.206
======  ======  ======  ======  ======  ======  ======  ==========  ===============

delta is the largest of the six, and with the bench's ramps of 0.15 T_tap at the bank's ports it lies inside
the plan's 0.175 to 0.23 T_tap at every corner. With each REF driven through the ladder's own output inverter
(pulse_inverter) a latch needs more end overlap than this, so the delta that sizes the input pulse must be
taken with the ladder's own pulses. The three latches agree within one fine step, so the input tree and the
PRE_B line add no skew that the bench can see. The start overlap is the smaller one. There IN is already high
when REF arrives on the upper device, next to X, so the inner node of the pair already sits at VSS. On the end
overlap REF has been high first, the inner node has charged from X through the upper device, and IN must
discharge it as well. The schematic gives 47.6 ps at tt, so the extracted wiring of node X adds about a fifth.

The delta bench also reads the outputs of the three tested latches at each capture, and prints the least
settle margin over every overlap it tries (the capture settle margin above, for overlaps near delta). In
the same runs it is 57.3 ps at tt and 71.9 ps at ff, but -262.8 ps at ss. There, an end overlap of 88.8 ps
on latch 0, 4.9 ps short of its delta, pulls node X down part way, and the keeper brings it back so slowly
that the latch output re-enters the band within 10% of VDD only 263 ps after CLK_SMPL. Latch 0 is the
worst case, because its overlap ends nearest to the capture. The keeper loop regenerates slowly, because
keeper_nand's 0.3 um by 0.5 um devices drive node X, and the same devices set how hard the keeper fights
the discharge, so a faster loop raises delta, which is already 0.217 T_tap at ss against the plan's 0.23.
The case is listed as miss:latch_settle_near_delta.

With mismatch, ``signoff sim signoff/pulse_adc.toml latch_delta --corner tt --samples 40`` at commit 60e05be
(the latch and its wiring as at bd0b426) gives these ranges over the 40 fixed-seed samples. The fine step is
3.2 ps, so every overlap takes one of a few steps, and the sigma only says that the spread is about one step.

=====================  ===============  =========
figure                 range (ps)       sigma
=====================  ===============  =========
delta_end_15_ps        54.0..57.1       1.1 ps
delta_start_15_ps      47.6..50.8       1.0 ps
delta_end_8_ps         54.0..57.1       1.4 ps
delta_start_8_ps       47.6..50.8       1.0 ps
delta_end_0_ps         54.0..60.3       0.9 ps
delta_start_0_ps       41.3..47.6       0.7 ps
delta_ps               57.1..60.3       0.5 ps
delta_ratio            0.206..0.217     0.002
settle_margin_ps       -164.6..115.4    80.3 ps
=====================  ===============  =========

delta stays inside 0.175 to 0.23 T_tap in every sample. In 14 of the 40 samples an overlap just above a
latch's delta left its output outside the rail bands at the capture, for up to 165 ps after it: latch 0 in
13 samples and latch 8 in one. Every such latch did discharge in the end. It is the same slow regeneration
as at ss, from the other side of delta.

The ladder bench (latch_ladder, benches/latch_bank_ladder.sp) repeats latch_words with an extracted
reference_time_generator making REF[15:0] from the same CLK_REF. The input pulse and the capture clock
are still placed on the extracted ladder's timing, as in latch_words. Its figures come from
``signoff sim signoff/pulse_adc.toml latch_ladder --corner CORNER`` at commit d4717df. It runs several
times longer than latch_words, so make figures runs it and CI does not.

======  ===========  ==================  ================  ===================
corner  wrong words  precharge (ps)      restore (ps)      capture settle (ps)
======  ===========  ==================  ================  ===================
tt      0            68.9                65.7              278.4
ss      0            110.0               129.7             423.4
ff      0            48.9                28.7              197.4
======  ===========  ==================  ================  ===================

Every word is right with the ladder's own pulses too. The precharge margins are 13 to 29 ps smaller than
with the placed pulses, because REF[15] starts 447.5, 707 and 302 ps after an ideal CLK_REF ramp, against
467.8, 736.2 and 315.7 ps in the run that measured the ladder through two inverter_tap stages. The timing
generator's CLK_REF edge will decide which of the two holds.

Checks
~~~~~~

tests/test_latch_bank_reader.py runs the measurement code on small synthetic waveforms: a missing edge, a latch
that never discharges, unequal margins in both orders, and garbled files, each of which must fail or count as a
wrong word. It also compares delta with a hand estimate. The schematic at tt gives C_X = 4.85 fF and I_stack =
195 uA (IN and REF at VDD, X at VDD/2), so C_X VDD/2 / I_stack is 14.9 ps, against 47.6 ps on the same
schematic. That case fails and is kept under miss:latch_delta_hand. The bench takes the overlap between the 50%
points of ramps 41.7 ps long, and both gates are fully on only for one ramp time less, so the estimate plus that
time (56.6 ps) is held within 0.75 to 1.33 of the bench in a second case.

sample_ramp
-----------

The voltage-to-time converter of the converter (Katic et al., section 5, Fig. 7 and Fig. 8). During the
sampling pulse a PMOS source follower drives the sampling node to V_S&R = VIN + V_SG through the sampling
switch. When the gate opens, the ramp current charges the node from there with a constant slope, and the
comparator will time its crossing of Vref. The ramp current also biases the follower while the gate is
closed, and a boost leg adds about three times as much during the first half of the window.

==========  =========  =========================================================================
port        direction  function
==========  =========  =========================================================================
VIN         input      analog input, gate of the follower (Metal2, right edge)
S_PULSE     input      sampling pulse, high closes the gate (Metal2, right edge)
S_PULSE_B   input      its complement (Metal3, right edge)
BOOST       input      boost pulse, high turns the boost leg on (Metal3, right edge)
BOOST_B     input      its complement (Metal3, right edge)
IREF        inout      10 uA sunk from the block, the ramp mirror's diode and gate (Metal3, left edge)
GAIN[3:0]   input      ramp current trim, static (Metal3, right edge)
RAMP        output     the sampling node, to the comparator (Metal3, right edge)
VDD         supply     Metal3 strap along the top edge
VSS         ground     Metal3 strap along the bottom edge
==========  =========  =========================================================================

The boost is taken as an input, made by the timing generator, which will build the sampling window and the
boost's end from the same delay chain as the ladder, so that both track the tap delay over PVT. The benches
turn it on with S_PULSE and off half a window later.

Circuit
~~~~~~~

==================  ===============================================================  ===================
part                devices                                                          cell
==================  ===============================================================  ===================
follower            PMOS 40 um in 8 fingers, L 0.5 um, body and n-well on FS         source_follower
sampling switch     twelve transmission gates in parallel, 28.8 um NMOS and          sample_switch
                    86.4 um PMOS in all, L 0.13 um
sampling capacitor  four 8.12 um cap_cmim units, 400.8 fF                            cmim_array
ramp mirror         PMOS units of two 4 um by 1 um devices: reference 3, fixed 12,   ramp_mirror
                    trim 1, 2, 4 and 8, boost 24 and 24
trim switches       one transmission gate and one inverter for each GAIN bit         trim_switch and
                                                                                     inverter_tap
boost switch        one transmission gate from the boost leg into FS                 boost_switch
gate decoupling     nine 12.8 um cap_cmim units from IREF to VDD, 2.2 pF             cmim_decoupler
==================  ===============================================================  ===================

With IREF at 10 uA a unit carries 3.3 uA, so I_ramp = 3.3 uA (12 + GAIN), 40 uA to 90 uA. The gain trim is
the trim outputs of the same mirror_array as the fixed units, switched into RAMP by GAIN, so the separate
gain_trim cell of the plan is not needed and its row is dropped. The boost leg (48 units, 160 uA, about
2.5 times the ramp current at tt) feeds the follower's source FS directly, so that it does not pass the
sampling switch.

The plan starts from 5 reference units (2 uA a unit) and a 20 um follower, for a 400 fF node. The extracted
node is about twice that: 856 fF at tt with GAIN 7, of which 401 fF is the capacitor and the rest the drains
of the mirror outputs and switches and the mirror's output tracks (the trim outputs that are on add their own
tracks). With 2 uA units the top word gave about 275 mV of full scale at tt and 198 mV at ff. With 3 reference
units and 12 fixed units, the word whose slope gives a full scale nearest 320 mV is 7 at tt and 14 at ff. At
ss even GAIN 0 lies above 320 mV: its slope, 49 mV/ns, over 16 taps of 431.6 ps gives about 338 mV
(``miss:model_ss_prediction``). These words come from the slope alone; the calibrated words (GAIN 2 at tt,
GAIN 6 at ff, see the model notes) come from the input-referred transfer. The follower was widened to 40 um
with the current, to keep V_SG near the plan's 0.48 V to 0.50 V at the tt need. The largest gain step is one
unit in 12, 8.3 %.

The sampling switch was sized by a schematic sweep with ideal currents: its on-resistance and channel
charge change with the node voltage and are the largest source of the settling bow (see Figures). With
three times as much PMOS as NMOS, twelve gates in parallel cut the tt bow from 3.8 mV to 1.0 mV against
six, though not at ss and ff (2.5 mV to 2.6 mV, and 0.8 mV to 1.2 mV). Over 0.5 V to 0.95 V the twelve
gates together are at most 161, 365 and 71 ohm at tt, ss and ff (schematic DC sweep, 10 mV across them),
against the 12.5 kOhm of the 1 um and 2 um gate at ss.

On the extracted block at tt with GAIN 7 (settling at f46d30b), the settled node sits 0.488 V to 0.501 V
above the input over the range (the follower's V_SG and the switches' drop at the ramp current), inside the
plan's 0.48 V to 0.50 V.

Layout
~~~~~~

The ramp mirror, in its own n-well guard ring, takes the left of the block, with the 2.2 pF decoupler over
its upper half. The decoupler's bottom plate is a VDD sheet over the mirror, and its IREF bus runs straight
onto the mirror's REF strap. The mirror's gate tracks are shielded by VDD tracks (see mirror_array in the
cell notes), because RAMP and the trim outputs swing every conversion. Right of the mirror, a row holds the
boost switch and the four inverter and trim switch pairs, and above it the twelve sampling switches with the
capacitor directly over them. Each switch reaches the RAMP bus by a short Metal3 drop. The follower sits at
the right end of the sampling row in its own n-well, 3 um from the other wells. RAMP and FS cross the
digital lines but never run beside them, and every digital line keeps at least 1 um from them. The block is
123.6 um by 79.2 um (9796 um2).

The layout check passes on the mirror inside the block: the block's matched record lists the ramp_mirror
instance.

Figures
~~~~~~~

Five benches run on the extracted block (``signoff sim signoff/pulse_adc.toml BENCH --corner CORNER``,
signoff 1.6c). Each takes the corner from its supply, and a crossing takes its window as a parameter of
its row. IREF is an ideal 10 uA sink. In all but ramp_top a fixed level of VDD - 0.18 V, the highest Vref
that the plan allows against the mirror's headroom, stands in for Vref. The sampling window is 2.0, 3.1 and
1.3 ns at tt, ss and ff.

- gain_range (benches/sample_ramp_gain.sp) holds RAMP at 0.75 V, inside the ramp's span at every corner,
  through an inductor that is a short for the DC currents and open at 100 MHz. It reads I_ramp at every
  GAIN word, and measures the node's capacitance at GAIN 7 with a unit AC current at 100 MHz.
- settling (benches/sample_ramp_settling.sp) starts the node at VDD, as after a ramp that ran on to the rail,
  and closes the gate for one window at nine inputs from 0.02 V to 0.36 V. The residue is the node at the gate
  opening less its settled value, an operating point with the gate closed and the boost off. A transient hold
  would not settle, because the mirror gate takes tens of nanoseconds to recover from the sampling step. The
  bench also reports the time constant of the residue over the last quarter of the window, and how far the
  settled node moves for one unit of ramp current (for the follower's gm).
- vtc_linearity (benches/sample_ramp_vtc.sp) reads the ramp current of every GAIN word with the node held, and
  measures the slope just before the crossing at GAIN 0, 7 and 15 at 0.19 V. It picks the word whose full
  scale (the slope at GAIN 7 scaled by the word's current, times 16 tap delays of the extracted ladder) is
  nearest 320 mV, and then times the crossing after the gate opens at nine inputs. The bow is the largest
  distance of the crossing times from their end-point line, input-referred.
- ramp_memory (benches/sample_ramp_memory.sp) converts 0.02, 0.02, 0.36, 0.36 and 0.02 V at 12.5 ns and
  compares each end of the range after the far input with the same input after itself, input-referred by the
  slope at the crossing. The first conversion starts the node at VDD and only sets the state.
- ramp_top (benches/sample_ramp_top.sp) samples the top input, 0.36 V, once from a node at VDD, with the
  extracted offset_trim at OFFSET 15 giving Vref in place of the fixed level, at the GAIN word that
  calibration takes (3 at tt, 7 at ff, and 0 at ss, where even GAIN 0 gives more than the full scale). It
  reports the settled node and the node at the gate opening against Vref, and the time from the opening to
  the ramp's crossing. The switches kick the node up as the gate opens (38 mV at ss and -40 C, 52 mV at ff,
  within 50 ps), so a ramp still below Vref 0.3 ns after the opening is timed to its crossing, and any other
  to where the line through the ramp at 0.3 ns and 0.6 ns meets Vref, which is negative for a ramp that
  starts above it. The slow and cold crossing (ss, 1.08 V, -40 C) runs with the ss window scaled by the
  ladder's tap delay there, 2.57 ns (358.2 ps against 431.6 ps).

gibladder.benches.sample_ramp reads the waveforms. The gain figures are from commit 23cc71d, the settling and
memory figures from f46d30b, which only moved the two benches' GAIN words to those that vtc_linearity picks,
and the VTC figures from be88560, which only made its deck seek the crossing after the gate opens (the figures
are the same as at 23cc71d). The layout is the same in all three.

======================================  =============  =============  =============  ======
figure                                  tt             ss             ff             target
======================================  =============  =============  =============  ======
residue after the end-point line (mV)   2.94           3.02           0.90           1.0
mean residue (mV)                       92.7           76.4           126.6
residue at 0.02 V and 0.36 V (mV)       109.1, 78.0    90.6, 61.3     145.1, 108.8
V_S&R at 0.02 V (V, of VDD)             0.630, 0.525   0.581, 0.538   0.659, 0.499
V_S&R at 0.36 V (V, of VDD)             0.926, 0.772   0.873, 0.808   0.954, 0.723
residue time constant (ns)              1.18           1.62           1.10
VTC bow, input-referred (mV)            6.99           4.13           6.42           5.0
GAIN word picked                        7              1              14
full scale at that word (mV)            326            (324)          322
input-referred full scale (mV)          405            435            450
slope at GAIN 0, 7, 15 (mV/ns)          52, 73, 102    49, 68, 94     55, 78, 108
V_S&R at 0.19 V, GAIN 0 (V)             0.769          0.740          0.775
V_S&R at 0.19 V, GAIN 7 (V)             0.802          0.774          0.810
V_S&R at 0.19 V, GAIN 15 (V)            0.833          0.807          0.839
memory shift at 0.02 V, 0.36 V (mV)     9.42, 0.44     3.38, 1.72     13.03, -0.19   1.0
I_ramp at GAIN 0 and 15 (uA)            40.1, 90.0     39.6, 89.0     40.8, 91.6
largest gain step (%)                   8.33           8.33           8.33           10
I_ramp(15) / I_ramp(0)                  2.25           2.24           2.25
node capacitance at GAIN 7 (fF)         856            904            817
======================================  =============  =============  =============  ======

The ss full scale in brackets does not come from a measured slope: it is GAIN 7's slope scaled by GAIN 1's
current, and GAIN 0's measured slope already gives more than 320 mV at ss (see Circuit).

The ramp current of every word, from gain_range at 23cc71d:

====  ===============  ===============  ===============
GAIN  I_ramp tt (uA)   I_ramp ss (uA)   I_ramp ff (uA)
====  ===============  ===============  ===============
0     40.08            39.64            40.77
1     43.42            42.94            44.17
2     46.76            46.24            47.56
3     50.10            49.54            50.96
4     53.42            52.81            54.34
5     56.76            56.12            57.74
6     60.09            59.41            61.13
7     63.43            62.71            64.53
8     66.70            65.92            67.87
9     70.04            69.22            71.27
10    73.37            72.51            74.66
11    76.71            75.81            78.06
12    80.03            79.09            81.44
13    83.37            82.39            84.84
14    86.71            85.69            88.23
15    90.05            88.99            91.63
====  ===============  ===============  ===============

The gain steps are one unit in 12 to 27, so the largest is at the bottom of the range. The residue's
linear part (about 31 mV across the range at tt) is a gain error, which is why the input-referred full
scale is larger than the slope's. The mean residue is 93 mV at tt, against the plan's 50 mV to 60 mV.

The top of the input range must start its ramp below Vref at the top OFFSET word, with at least the 0.3 ns
before the crossing that the period gives the 30/31 transition. ramp_top at commit 6546302, with the raised
Vref string:

=============================================  ========  ========  ========  ============  =============
figure                                         tt        ss        ff        ss, -40 C     target
=============================================  ========  ========  ========  ============  =============
GAIN word                                      3         0         7         0
Vref at OFFSET 15 (V)                          0.9897    0.8908    1.0886    0.8907
settled node at 0.36 V (V)                     0.8298    0.8051    0.8217    0.8815
settled node below Vref (mV)                   159.9     85.7      266.9     9.2           at least 0
node at the gate opening (V)                   0.9403    0.8903    0.9642    0.9442
gate opening to the crossing (ns)              0.625     -0.279    1.321     -1.619        at least 0.3
=============================================  ========  ========  ========  ============  =============

The settled margin is held as the rows top_settled_margin and cold_top_settled_margin, at every corner and at
the crossing. The ramp time misses at ss and at the crossing, so it is not a row. tests/test_ramp_top.py keeps
those two cases as expected failures, listed as miss:sample_ramp_top_ramp_time. At ss the residue (85 mV) and
the kick of the opening put the node at and then above Vref. At -40 C the follower's V_SG is larger, so the
settled node sits 76 mV higher than at 125 C, and only 9 mV below the top word. The top tap cannot rise
further, because it already leaves only 0.189 V of mirror headroom at ss. What the ramp time needs is a lower
V_S&R, which a wider follower gives. On the extracted block, with the raised string:

- A 240 um follower (24 fingers) gives 0.61 ns at the crossing and 2.53 ns at ss, but takes the settling
  bow from 2.94, 3.02 and 0.90 mV to 2.38, 5.94 and 2.32 mV at tt, ss and ff.
- A 160 um follower (16 fingers) gives 0.28 ns at the crossing, with the bow at 3.34, 8.55 and 1.65 mV.

On the schematic, with the top tap at 0.831 of VDD, followers of 60 um and 80 um and a 40 um follower 0.3 um
and 0.2 um long left the crossing's ramp line 0.5 ns to 1.0 ns before the opening, with the settling bow at
ss between 7.5 and 8.9 mV against 3.3 mV. The cause was not separated. The likely one is the sampling
switches, whose on-resistance peaks where their NMOS and PMOS are equally weak, a point that the lower node
range comes closer to. Each of these would worsen a listed miss by more than a tenth, so the follower stays
at 40 um.

Three design targets are missed, and none is yet a specification row. Each is listed in signoff/pending with
its figures:

- miss:sample_ramp_settling_bow, the residue after the end-point line, met only at ff. The attempts ran
  on the schematic of the first sizing (5 reference units, a 20 um follower and six switches). Ideal parts
  substituted one at a time traced the bow to the sampling switch: with ideal currents and an ideal switch
  the bow is 0.49, 0.58 and 0.59 mV at tt, ss and ff, and with the transmission gates 3.8, 2.5 and 0.8 mV.
  Tried: six and twelve switches, NMOS to PMOS ratios from 1:1 to 1:4, the boost at 0, 6, 24 and 48 units,
  the boost ending at a quarter and at half the window, and the boost starting 1 ns before the window.
  Twelve switches at 1:3 were kept. The other changes moved the bow by less than a millivolt either way,
  and the boost as specified raises the mean residue by about 50 mV (120 mV against 69 mV at tt) without
  lowering the bow.
- miss:sample_ramp_vtc_bow, met only at ss. It holds the residue's bow (2.9 mV at tt). The slopes just
  before the crossing agree within 1.2 % over the range (72.5 to 73.4 mV/ns at tt), so the rest comes from
  the start of the ramp, which the bench does not separate.
- miss:sample_ramp_memory, the shift after a far input, 3.4 mV to 13 mV. The mirror gate carries charge from
  one conversion into the next. In the schematic of the first sizing (8.3 mV at tt), holding the gate ideal
  dropped the shift to 2.7 mV at tt and 3.2 mV at ff. There the gate moved about 27 mV during the window, while the boost
  leg was on, and stood 2 mV higher at the end of a high input's conversion, whose ramp reaches the rail
  sooner and leaves the outputs in triode longer. The 2.2 pF decoupler with about 5 pF of mirror gate
  recovers through the 10 uA diode in about 40 ns. Tried on that schematic: the decoupler at three and five
  times (5.2 and 3.2 mV at tt), no boost (5.6 mV), and mirror devices of 2 um by 2 um and 1 um by 2 um (7.7
  and 5.8 mV). In the layout, the VDD shield of the gate tracks removed 82 fF of direct coupling from RAMP.
  On the schematic of the final sizing, a boost leg on a gate of its own (an NMOS mirror from three units of
  the ramp mirror feeding the boost leg's own diode) gave 7.7 mV at tt and 11.2 mV at ff against 9.4 and
  13.8 mV, with the settling bow at 2.7 mV against 3.3 mV and the VTC bow at 4.9 mV against 5.9 mV at tt.
  A clamp that kept RAMP from reaching the rail made it worse (19.5 mV at tt), so the triode end of the ramp
  is not the cause. What is left is the kick of the sampling step itself: RAMP falls from near VDD to V_S&R
  at every window, by more for a low input, through the gate-drain capacitance of 30 output units, and
  with a 40 ns recovery about three quarters of a kick is still on the gate one period later.

Checks
~~~~~~

tests/test_sample_ramp_reader.py runs the measurement code on synthetic waveforms: a ramp that never crosses, a
node that is still moving away from its settled value when the gate opens, a residue that does not decay,
unequal deviations and shifts in both orders, a word that is not the nearest to 320 mV, and garbled, short and
missing files, each of which must fail. For ramp_top it times a ramp that starts 80 mV below Vref (1.6 ns by
hand) and extends one that starts above it (-0.8 ns by hand), reads crossings at 0.29 ns and 0.31 ns on either
side of the line's start, and refuses a run of another input, a run too short to read, a Vref that moves, a ramp
that never rises or never crosses, a falling sweep and a missing file or column. tests/test_ramp_hand.py
compares the tt figures of the extracted runs above (tests/cases/sample_ramp_tt.txt) with hand estimates:

- The slope at GAIN 7 (73.4 mV/ns) is I_ramp over the node capacitance from the gain bench (63.4 uA over
  856 fF, 74.1 mV/ns), held within 0.85 to 1.18.
- The residue's time constant (1.18 ns) is C / gm, with gm from one unit of current (3.34 uA) over the 4.49 mV
  that it moves the settled node, 0.744 mS, so 1.15 ns, held within 0.7 to 1.4.
- The capacitor's four units (400.8 fF from their area and edge) are 0.47 of the node.

The planted fault ramp_mirror_half_width (tests/faults/ramp_mirror_half_width.patch) gives the ramp mirror six
reference units instead of three, so every output unit carries half its current and the ratio halves at every
word, as it would with every output device at half width. tests/test_sample_ramp.py applies it to a copy and
checks the netlist. Only the linearity bench's full-scale row can catch it, so its fault entry waits for that
bench (missing:fault:ramp_mirror_half_width).

comparator
----------

The comparator times the ramp (Katic et al., section 5, Fig. 9). An NMOS pair compares the ramp (INN) with
Vref (INP), and a PMOS mirror load turns the pair's current difference into the single-ended node X. X is
precharged to VDD during the reset and falls once the ramp passes Vref. The dynamic threshold-detecting
latch follows it. A threshold stage (a PMOS on X against a current sink on the bias mirror's gate) raises Y
when X has fallen far enough to beat the sink, and an SR latch of two NANDs then holds P high. OUT, P
inverted by the output driver, falls at the crossing and stays low until RST_B resets the latch, clears Y
and precharges X. RST_B is the sampling window, so the comparator is reset in every sampling phase and
released when the gate opens.

=======  =========  ==========================================================================
port     direction  function
=======  =========  ==========================================================================
INP      input      Vref, gate of the pair's DP side (Metal4, right edge)
INN      input      the ramp, gate of the pair's DN side (Metal4, right edge)
RST_B    input      active-low reset, the sampling window (Metal4, top edge)
IBIAS    input      2.5 uA into the bias mirror's diode, decoupled by 400 fF (Metal4, bottom edge)
OUT      output     falls when the ramp passes Vref, to the input pulse generator (Metal4, top edge)
VDD      supply     Metal3 strap along the top edge
VSS      ground     Metal3 strap along the bottom edge
=======  =========  ==========================================================================

==================  ==================================================================================
cell                contents
==================  ==================================================================================
comparator_pair     diff_pair, two devices of 1 um by 1 um on each side
comparator_load     mirror_array, PMOS, one unit of two 2 um by 0.5 um devices for the diode and one for X
comparator_bias     mirror_array, NMOS, 1 um by 1 um devices, one unit on IBIAS and six for the 15 uA tail
cmim_array          the 400 fF array of sample_ramp, from IBIAS to VSS
threshold_latch     a row of the reset inverter, reset_pair, threshold_stage, the Y inverter, two
                    latch_nand and a bank_predriver for OUT
==================  ==================================================================================

Sizing
~~~~~~

The NMOS pair must stay in saturation with its common mode at VDD - 0.18 V, the top of the Vref range at ss
(0.90 V at 1.08 V). Its source then sits at Vref less V_GS, and its drain at VDD less the load's V_SG, so the
pair is narrow and long, for a large V_GS, and the load's diode is wide enough to keep its V_SG below
that. A wider, weak-inversion pair would be faster, but it loses saturation at ss. The threshold sink
is twice a bias device in W/L, about 2.5 uA, against a 2 um by 0.13 um PMOS, so Y trips when X is about
0.41 V below VDD. The reset pair's two devices have their own gates and drains: the NMOS clears Y on RST and
the PMOS precharges X on RST_B.

Layout
~~~~~~

The decoupler takes the left of the block, with its TOP bus along the bottom as IBIAS and its BOT bus along
the top as VSS, which also carries the latch row's VSS rail. The bias mirror sits to its right, and above it
the pair and the load side by side, each in its own guard ring. The latch row runs over them. TAIL, DP and X
join the arrays' Metal3 straps on Metal4 levels, X goes up on a Metal4 column to the row's X track, and the
inputs run out on Metal4 to the right edge. The load's ring reaches VDD by a Metal3 spine up the right edge.
The block is 50.98 um by 28.01 um (1428 um2), is extracted with wire resistance, and passes drc, lvs, pex,
lef and rebuilt. The layout check passes on its three arrays, which the block's matched record lists.

The extracted node X carries 19.3 fF of wiring beside about 7 fF of devices, and DP 20.0 fF. This is what
makes the extracted delay 1.0 ns longer than the schematic's at tt. Two other layouts were extracted and not
kept (finding C4 of the design review): the load flipped to face the pair with X over the gap (delay 2.40,
3.31 and 1.81 ns, spread 1.88, 7.55 and 1.78 mV at tt, ss and ff), and the same with the pair's and the load's
gate tracks shielded (2.41, 3.34 and 1.82 ns, 2.09, 8.01 and 0.83 mV, ramp kick 3.8 mV at tt).

Figures
~~~~~~~

Three benches run on the extracted block (``signoff sim signoff/pulse_adc.toml BENCH --corner CORNER``,
signoff 1.6c). The ramp's slope is 80 mV/ns at tt, scaled by the extracted tap delay to 51.5 mV/ns at ss
and 117.2 mV/ns at ff, and the reset is the sampling window, 2.0, 3.1 and 1.3 ns.

- comparator_delay (benches/comparator_delay.sp) runs two comparators on one RST_B, one at a Vref of 0.90 V
  (the top of the plan's range) and one at 0.75 V (the floor of the NMOS pair), through ten conversions
  12.5 ns apart. In each window the ramp falls from its top to its start level in the first 0.3 ns, holds, and
  rises at the corner's slope from the end of the reset. The ramps start 5, 0.3, 2, 0.3, 5, 1, 0.5 and 3 ns
  before the crossing, so that each length follows a different one, and the ninth starts 30 mV above Vref. In
  the tenth the 0.75 V comparator's ramp stands 0.3 V above its Vref when the reset ends, for the delay at a
  large overdrive, taken from the end of the reset. The 0.90 V ramp stays at its top in that period, because
  0.3 V above its own Vref would exceed the ss supply, and its tenth conversion is not read. Between
  conversions the ramp stops 0.1 V below VDD, so at ss the 0.90 V comparator's ramp stops 1.55 ns after the
  crossing, before the comparator has decided. The delay runs from the crossing to OUT at VDD/2, the saturated
  delay from the end of the reset, and the restore time from the start of the reset until OUT and X are both
  back above 90 % of VDD. The reset holds Q high, so OUT high also means that P is low and hence that YB is
  high and Y cleared. The power is the mean supply current over one period, the bias current included.
- comparator_kickback (benches/comparator_kickback.sp) runs two conversions 12.5 ns apart and measures the
  second. Beside a comparator on ideal sources it puts a second comparator behind 15 kOhm on Vref, a quarter
  of the plan's 60 kOhm tap string, and on a ramp node of 856 fF (the extracted node at tt) charged by a
  current, as sample_ramp makes it. That node is held at its start level during the reset. Both ramps start
  2 ns before they cross 0.90 V, and the charged ramp runs on to 50 mV above VDD, so that it is still straight
  half a nanosecond after the edge at ss. The bench reports the largest disturbance of Vref over a period and
  at the crossing, the ramp's largest distance from its straight line up to half a nanosecond after OUT falls,
  and the shift of the edge against the comparator with ideal sources.
- comparator_offset (benches/comparator_offset.sp) holds RST_B high and sweeps INN upward across a 0.90 V INP
  in 0.05 mV steps. It reports INN less INP where Y, the threshold stage's output, rises through VDD/2. Y is
  read rather than OUT, because a DC solution may start with the latch set.

gibladder.benches.comparator reads the delay and kickback waveforms. The delay and kickback figures are from
commit 702be71, the offset figures from 483e1c4, which only moved the offset bench from OUT to Y. The layout
is the same in both. The delay bench had nine conversions at 702be71. The tenth, at a large overdrive, was
added at 701ef9d, and its delay is in the characterisation records of gibladder/converter/records, not in the
table below.

==========================================  ==============  ==============  ==============  ======
figure                                      tt              ss              ff              target
==========================================  ==============  ==============  ==============  ======
delay at Vref 0.90 V and 0.75 V (ps)        2496, 2541      3475, 3748      1885, 1935
delay spread over ramp lengths (ps)         17.6, 6.5       144.8, 86.6     14.7, 26.6
delay spread, input-referred (mV)           1.41            7.45            3.12            1.0
saturated delay (ps)                        2190            3221            1641
restore after a crossing (ps)               1076            1778            754
reset margin against the window (ps)        924             1322            546             100
power (uW)                                  29.6            24.1            37.1
Vref kick over a period (mV)                85.2            54.8            112.6
Vref kick at the crossing (mV)              9.6             6.5             13.3
ramp kick (mV)                              6.2             4.4             7.2
edge shift from the kicks (ps, mV)          148, 11.5       13, 0.7         142, 16.1
offset at 0.90 V (mV)                       -5.89           -15.35          -4.35
==========================================  ==============  ==============  ==============  ======

With 40 mismatch samples at tt (``signoff sim signoff/pulse_adc.toml comparator_offset --corner tt --samples
40``, at 483e1c4) the offset ranges from -14.2 mV to +6.1 mV with a sigma of 4.34 mV.

The delay's dependence on the ramp length is the same every time a length comes back (the two 0.3 ns ramps
agree within 4 ps at tt and ss), so it is not the previous conversion that moves it. A short ramp starts
with X still falling from its precharge at VDD towards the value at which the mirror output, in triode,
carries the INN current, and it decides late by the lag at tt and ss. The reset margin holds with room at
every corner, and it is a specification row (comparator_reset_margin, at least 100 ps). The Vref kick over
a period comes from the sampling step, when the ramp falls by up to 0.5 V. Behind a bare 15 kOhm it is tens
of millivolts, so the offset trim's decoupling capacitor must hold Vref through it. The offset at ss is
larger because the DP side of the pair is close to triode at 0.90 V.

Two targets are missed, and each is listed in signoff/pending with its figures:

- miss:comparator_delay_variation, the delay spread against 1 mV, missed at every corner. The tries ran on
  the schematic, each at tt, ss and ff and at both levels, with the spread at ss at 0.90 V given here:
  a PMOS current-source load with the INP drain on VDD and X resting at VDD (spread 40 ps to 85 ps at tt,
  with delays above 2 ns); a NAND on X as the threshold, which never tripped at the top of the common mode
  range; mirror loads of 1 um to 4 um and pairs from 2 devices of 2 um by 0.5 um to 1 um by 2 um (77 ps to
  735 ps at ss, the narrow, long pair being the only kind that stays in saturation there); the bias
  decoupler at 0, 0.4, 0.5, 0.8 and 2 pF (81 ps to 156 ps, and at 0 pF a slow drift from the tail's kick on
  the bias gate, which the 400 fF decoupler removes at tt); twice the bias current (180 ps); no precharge
  of X (497 ps); a precharge that ends half a window before the reset (179 ps, with the short ramps then
  early rather than late); twice the threshold stage (93 ps); a skewed Y inverter (103 ps); and a mirror
  output of 1.5 and 2 times the diode (short ramps then early, and the delay 0.7 ns to 1.3 ns longer). The
  design as built, with its 400 fF decoupler, gives 88 ps at ss at 0.90 V and 51 ps at 0.75 V on the
  schematic, and 145 ps and 87 ps extracted.
- miss:comparator_delay_budget. The comparator decides 2.5 ns after the crossing at tt, while latch 15's
  window opens 0.47 ns after CLK_REF. An input at the top of the range crosses Vref soon after the gate
  opens, so the gate must open about 2 ns before the ladder starts, and the ss delay (3.5 ns) with its
  ramp headroom of 0.18 V leaves the period without room for that lead. This is finding C1 of the design
  review.

Checks
~~~~~~

tests/test_comparator_reader.py runs the measurement code on synthetic waveforms: an output that never falls, a
ramp that never crosses, an output that falls before the crossing or is not restored by the end of the reset,
the wrong number of resets, unequal spreads, saturated delays and restore times in both orders, and garbled,
short and missing files, each of which must fail. tests/test_comparator.py checks the block's netlist and holds
two hand figures:

- The offset sigma of 40 seeds on the schematic at tt (4.12 mV) against the Pelgrom estimate from the kit's
  mismatch constants, 3.90 mV from the pair and 2.20 mV from the load referred by gm_p / gm_n = 1.03, 4.51
  mV in all, held within 0.6 to 1.4.
- The delay against a hand estimate in which X falls by gm S t^2 / C_X down to the threshold stage's trip
  point (gm 44.0 uS, C_X 7.08 fF from a current step into X, trip at 0.793 V). It gives 921 ps against the
  bench's 1482 ps at tt, outside 0.7 to 1.4. X reaches its trip point 920 ps to 940 ps after the crossing as
  the estimate says, and the threshold stage and the gates then take about 0.55 ns more, which the estimate
  leaves out. The case is kept as an expected failure (miss:comparator_delay_hand).
- The same estimate with the static offset as the overdrive at the crossing, 2 gm (V0 t + S t^2 / 2) / C_X,
  and the threshold stage's response taken from a second run in which X is driven down at the rate that the
  estimate gives at the trip point (390 ps at 0.90 V/ns). It gives 1224 ps against 1482 ps, held within 0.7
  to 1.4. With V0 = 30 mV plus the offset it gives 934 ps for the saturated delay against 1269 ps, held
  within 0.6 to 1.4.
- The power of the delay bench (28.2 uW on the schematic at tt) against the static draw of an operating
  point at rest (21.7 uW, the bias and the tail), held within 1.0 to 1.6 of it.
- The Vref kick at the crossing (6.71 mV on the schematic at tt) against the string's 15 kOhm times the INP
  input capacitance from an AC run (9.57 fF) times half the ramp's slope, because near the crossing the tail
  follows the common mode, 5.74 mV, held within 0.7 to 1.4.

The restore time, the ramp kick and the edge shift have no such check yet.

offset_trim
-----------

The offset trim sets Vref, the level at which the ramp's crossing ends each conversion, so one OFFSET word
moves every transition together. An rppd string runs from VDD to VSS, and OFFSET[3:0] connects one of its
16 taps to VREF through a transmission gate. A 1.45 pF MIM decoupler holds VREF against the comparator's
kick. The inputs are static and the string draws the block's only DC current.

=========  =========  ======================================================================
port       direction  function
=========  =========  ======================================================================
OFFSET[3]  input      tap select, most significant bit (Metal4, top edge)
OFFSET[2]  input      tap select (Metal4, top edge)
OFFSET[1]  input      tap select (Metal4, top edge)
OFFSET[0]  input      tap select, least significant bit (Metal4, top edge)
VREF       output     the selected tap, to the comparator's INP (Metal3 bus along the bottom edge)
VDD        supply     Metal3 strap along the top edge
VSS        ground     Metal3 pin at the left end of the VSS bus through the block
=========  =========  ======================================================================

Word w selects tap w, and tap k sits at (51 + k) / 80 of VDD, so the words span 0.6375 to 0.825 of VDD in
steps of VDD / 80 (15.0 mV at 1.2 V). At ss the top word leaves 1.08 V x 14 / 80 = 0.189 V for the ramp
mirror, close to the 0.18 V it needs, because the top of the input range needs the highest tap it can get at
ss (see sample_ramp). The 16 taps lie on one stack of 17 segments. The span moves with the string's bottom
and top counts, which the sizing code will set from the characterised V_S&R.

==================  ===============================================================  ===============
part                devices                                                          cell
==================  ===============================================================  ===============
string              80 rppd segments of 1 um by 2.8 um, 789 ohm each, 63.1 kOhm      vref_string
tap switches        16 transmission gates, NMOS 1 um and PMOS 2 um, both at 0.5 um   vref_switch
select              4 input inverters, column lines P0 to P3 from OFFSET[1:0], row   nand2,
                    lines Q0 to Q3 from OFFSET[3:2], one NAND and inverter per tap   inverter_tap
decoupler           six 18.6 um by 8.6 um cap_cmim units, 1.45 pF                    vref_decoupler
==================  ===============================================================  ===============

Each tap's NAND takes its column line and its row line, and drives the switch's PMOS, and its inverter
drives the NMOS. The switches are 0.5 um long to keep the leakage of the 15 open ones out of Vref at ss
and 125 C. They carry no DC current, so their resistance only adds to the string's source resistance at
the tap, about 12 kOhm at word 8. The decoupler was sized in a scratch run that was not kept, of the
schematic comparator at tt behind an ideal 13 kOhm source, in which 1 pF left 0.5 mV at a crossing and
0.5 pF almost 1 mV. The 1.45 pF keeps room for the extracted comparator's larger kick and for ff.

Layout
~~~~~~

The decoupler takes the bottom of the block, with its TOP bus along the bottom edge as VREF and its BOT bus
across the block as VSS. The string stands on that bus at the left, its ring on the bus, with TOP reaching
the VDD strap along the top edge. Five rows of the row template sit to its right: a head row with the input
inverters and the column decode just over the VSS bus, then one row for each group of four taps, taps 12 to
15 lowest. Every row keeps its own rails and is not mirrored, with 0.5 um between rows, so that no n-well
meets the next row's substrate ties. Each slice row holds, per tap, a NAND, an inverter and the tap's switch,
with the row line's NAND and inverter at its right end. The column lines and OFFSET[1:0] leave the rows to the
left and the row-select inputs and VREF to the right, each on its own Metal3 track, and Metal4 columns in the
two gaps join the rows. Each tap leaves the string on Metal5 and drops on a Metal4 riser to its switch's A
track, and the risers of the four rows are shifted apart so that none share a position. The rows' rails
reach a VSS and a VDD Metal2 line at the right edge. The block is 68.9 um by 60.3 um (4,157 um2), is
extracted with wire resistance, and passes drc, lvs, pex, lef and rebuilt. It holds no mirror array or
differential pair, so the layout check has nothing in it to check.

Figures
~~~~~~~

Two benches run on the extracted block (``signoff sim signoff/pulse_adc.toml BENCH --corner CORNER``,
signoff 1.6c, at commit 6546302).

- offset_sweep (benches/offset_trim_sweep.sp) takes one operating point per word, with the OFFSET inputs
  at 0 or VDD. Its file holds the word that the sources actually apply, read back from their voltages,
  beside the supply, Vref and the supply current. The bench reports each word's Vref over VDD, the smallest
  and largest step between neighbouring words, whether every step rises, VDD less Vref at word 15 and the
  supply power. offset_steps reads the same deck and reports every step, for the mismatch run.
- offset_kick (benches/offset_trim_kick.sp) feeds the extracted comparator's INP from the block at word 8,
  with a ramp on INN made as sample_ramp makes it (856 fF, the extracted node at tt, charged at the corner's
  slope, the sampling window as the reset). The ramp node is held at its start level during the reset. Vref at
  the operating point that starts the transient is the undisturbed level, because the comparator's gate draws
  no DC current. Five conversions run 12.5 ns apart, the ramps starting 5, 0.3, 2, 0.3 and 5 ns before the
  crossing, so that each length follows a different one. The first conversion is the start-up. The run ends
  1 ns after the fifth crossing, before the comparator decides, because only the decisions ahead of a crossing
  move Vref at it. The Vref error is Vref less its value at the operating point, taken where the ramp crosses
  it in conversions 2 to 5, after a decision of the comparator. The peak is the largest such difference over
  those conversions.

=====================================  ==============  ==============  ==============  ==================
figure                                 tt              ss              ff              target
=====================================  ==============  ==============  ==============  ==================
Vref at word 0, word 15 (VDD)          0.6374, 0.8247  0.6374, 0.8248  0.6374, 0.8247
Vref at word 0, word 15 (V)            0.7648, 0.9897  0.6884, 0.8908  0.8413, 1.0886
smallest, largest step (mV)            14.985, 14.990  13.486, 13.490  16.481, 16.488  at most 20 (row)
monotonic                              1               1               1               1 (row)
VDD less Vref at word 15 (mV)          210.3           189.2           231.4           at least 180 (row)
string power (uW)                      22.74           16.71           30.38           24 (plan, tt)
Vref error at a crossing (mV)          0.105           0.091           0.142           at most 1 (row)
Vref kick peak (mV)                    2.27            1.69            3.00
=====================================  ==============  ==============  ==============  ==================

The four targets are held as specification rows with cell = "offset_trim" (offset_monotonic, offset_step,
offset_headroom and offset_kick_error), so CI measures them at every corner. The extracted wiring lowers the
top word's ratio by 0.0003 (0.3 mV) against the segment count, and the steps stay within 5 uV of each other.
At ss words 0 to 4 lie below 0.75 V, the floor of the comparator's NMOS pair, so at ss only the upper eleven
words serve the comparator as built. The kick is largest when the ramp node is reset and when the comparator
decides, and it decays with a time constant of about 17 ns (the tap's source resistance times the
decoupler). At the next crossing the two kicks, of opposite sign, leave a twentieth of the peak or less.

With 40 mismatch samples at tt (``signoff sim signoff/pulse_adc.toml offset_sweep --corner tt --samples 40``
and the same for offset_steps, at commit 6546302), the tap ratios have sigmas of 472 ppm (word 14) to 570 ppm
(word 5) of VDD, 0.57 mV to 0.68 mV at 1.2 V, and the steps have sigmas of 0.14 mV to 0.18 mV, about 1 % of a
step. Every sample is monotonic, with steps from 14.53 mV to 15.54 mV, and VDD less Vref at word 15 ranges
from 209.3 mV to 211.6 mV.

Checks
~~~~~~

tests/test_offset_trim_reader.py runs the measurement code on synthetic files: a missing, repeated, fractional
or unknown word, a word never run, a falling step (which reports monotonic = 0 and names the words, exiting 0 so
that the row fails on its figure), unequal steps with the smallest and the largest first and last, a supply that
moves, a supply current that is not positive, and garbled, truncated and missing files. For the kick it adds the
wrong number of resets, a ramp that never crosses or starts above Vref, no decision before a judged crossing and
a reference level that moves. tests/test_offset_trim.py holds these figures:

- The select logic of the netlist evaluated as gates, apart from any simulation: each of the 16 words turns
  on its own tap's switch alone, with the two gates of every switch in opposite senses, and the taps reach
  the string in order.
- The sweep on the schematic at tt against the segment counts: word 3 at 54 / 80 of VDD and step 7 at VDD / 80,
  each within 0.5 %. A segment more or less below a tap moves it by 1.25 % of VDD, and a reversed word order
  puts word 3 on tap 12.
- The string's power against VDD^2 / (80 R), with R = 789.37 ohm from a second run of one segment as the
  string draws it, 22.808 uW against 22.803 uW, within 2 %.
- The kick bench on the schematic at tt, with its decoupler and with a second one added: the peak falls to
  about half (0.51, held within 0.4 to 0.65), and the error at the crossings falls to 0.36 (held within 0.35
  to 0.7).
  The error need not scale as one over the capacitance, because it is what is left of two kicks of opposite
  sign.

A planted fault, offset_column_swap (tests/faults/offset_column_swap.patch), swaps the two bits of the column
decode, so words 1 and 2 exchange taps, and so do 5 and 6, 9 and 10, and 13 and 14. The schematic and the
layout change together, so lvs passes. signoff's fault check runs the select logic's gate test on the
patched copy, which must fail at word 1. The offset_monotonic row catches it too: entered as a spec fault,
it read 0 at all three corners (``signoff run signoff/pulse_adc.toml --only faults``, at the same tree as the
figures above). That entry is not kept, because a spec fault first runs the whole specification on the clean
copy, which took 25 minutes on eight cores. A unit test applies the patch to a copy and confirms the
exchanged taps.
