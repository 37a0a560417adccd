Time-domain model
=================

The converter's codes follow from a handful of times: when the ramp crosses Vref, how long the comparator
takes to decide, where the input pulse lands against the 16 reference pulses, and how much overlap a latch
needs. gibladder.converter.model computes those times for any input and trim pair from a characterisation
record of each corner, decodes the latch word with gibladder.converter.decoder, and derives the linearity and
FFT figures of the specification from them. Until tdc_core and front_end are drawn, the records come from the
block benches, so every figure below is a prediction from block benches and not a sign-off.

Conversion
----------

Times are counted from the gate opening G, the end of the sampling window.

1. The ramp node starts from V_S&R and rises at the slope of the GAIN word. For each input of the VTC bench we
   keep the effective start, the level less the slope times the crossing delay, so the measured crossing is
   kept whatever the node does just after G. Between the nine inputs the start is linear, and it is continued
   along the end segments for the clipping ramp. Slope and V_S&R move with GAIN as the slope runs at the mid
   input do (GAIN 0, 7 and 15), interpolated in the ramp current of the gain bench. The crossing comes at
   x = (Vref - V_start) / slope, with Vref = k(OFFSET) VDD from the offset trim's sweep.
2. The memory term moves the effective start down by the far-input shift times the previous input's signed
   distance over the bench's far step. Its coefficient is linear between the two ends of the range, where the
   memory bench measured it.
3. The comparator's edge comes t_d(x, Vref) after the crossing, from the delay bench's eight ramp lengths,
   linear in Vref between its two levels (0.75 V and 0.90 V) and held outside them. A node already above Vref
   at G gives its edge after the saturated delay, interpolated from the crossing delay of the shortest ramp at
   no overdrive to the 30 mV figure, then in the logarithm of the overdrive to the 300 mV figure of the 0.75 V
   comparator, and held above that.
4. The input pulse starts at the later of the comparator's edge plus the pulse path and EN. No pulse comes when
   the edge or the pulse falls after the next sampling window begins, 12.5 ns less the window after G, because
   that window resets the comparator.
5. The ladder starts a lead L after G, and REF[k] starts and ends as the ladder bench measured them.
6. Latch k fires when the overlap reaches its minimum. The latch bank's delta bench gives the minimum at the
   start and at the end of REF[15], REF[8] and REF[0]. An overlap that begins at the input pulse's rise takes
   the end figure and one that ends at its fall the start figure. A pulse that covers REF[k] whole takes the
   larger. Latches 9 to 14 are interpolated between 8 and 15, latches 1 to 7 take latch 8's figures and latch 0
   keeps its own.

Until the timing generator and the input pulse generator exist, the record's timing section holds the plan's
figures instead of measured ones:

==========================  ==================================================================================
quantity                    value
==========================  ==================================================================================
period                      12.5 ns
sampling window             2.0, 3.1 and 1.3 ns at tt, ss and ff (the plan's timing table)
input pulse width W_in      0.6 T_tap + 2 delta, with delta the largest of the bank's six figures
pulse path t_pg             1.0 T_tap from the comparator's edge to the input pulse at the latches
EN at the latches           the middle of code 31's window of input pulse starts
lead L                      one ladder-type lead in taps, the least that gives the 30/31 transition's input
                            0.3 ns of ramp before its crossing at every corner, with the slower of the two
                            comparator levels
==========================  ==================================================================================

L is computed from the three records together, so a change at one corner moves the lead at all three, as a
real ladder-type lead would.

Figures
-------

The slow ramp runs from 0 V to 0.66 V in 0.1 mV steps, each conversion following one 0.1 mV lower. T_k is
the first ramp point at which a code of k or more is seen, moved back by 16 bisections between it and the
point before. LSB, full scale, DNL, INL, codes_reached, missing_codes and the 32 printed when code 1 or 31
is never seen follow the plan's definitions. flagged_words counts the flagged conversions of the ramp from
0.02 V to 0.36 V, and clip_errors the conversions below 0.02 V that do not read 0 and above 0.36 V that do not
read 31. A transition that the ramp already passed at 0 V is reported at 0 V.

sndr_db and sfdr_db come from 128 samples at 3/128 of the rate, 0.5 dB below the full scale of the slow ramp,
centred on 0.19 V, each sample converted after the one before it (the first after the last), with no window.

Calibration
-----------

gibladder.converter.calibration runs the slow ramp at every GAIN and OFFSET pair with a 0.25 mV step and
bisects T_1 and T_31. Among the pairs with a full scale of at least 305 mV and both transitions at least 0.25
LSB inside 0.02 V to 0.36 V, it takes the largest full scale. When no pair qualifies it returns the pair that
misses the three targets by the fewest volts in all, with trim_in_range = 0. A transition the ramp does not
see is then continued along a line through the ones it does see, so that a pair far out of range still has a
distance. A word outside 0 to 15 is an error.

The reset words are GAIN 2 and OFFSET 15, the pair that calibration picks at tt. The top OFFSET word is already
the one that tt needs. Calibration reads the records, so the words it picks are those of single conversions
after a DC start (see Records); in continuous conversion the ramp is slower, and at these words the full
scale falls short (see What the misses cost).

Records
-------

gibladder/converter/records/tt.toml, ss.toml and ff.toml are written by
``python3 -m gibladder.converter.characterise`` from the post outputs of ``signoff sim`` that ``make figures``
keeps in build/figures/. Each section names its bench, corner and commit.

================  ======================  =====================================================================
section           bench                   contents
================  ======================  =====================================================================
ladder            ref_pulses              start and width of REF[15] to REF[0] after the CLK_REF rise
latches           latch_delta             minimum overlap at the start and end of REF[15], REF[8] and REF[0]
ramp              vtc_linearity           V_S&R, crossing delay and slope of nine inputs at one GAIN word and
                                          level, and the slope and V_S&R at GAIN 0, 7 and 15 at the mid input,
                                          each from one conversion after a DC start
gain              gain_range              ramp current of GAIN 0 to 15
memory            ramp_memory             crossing shift at 0.02 V and 0.36 V after the far input
comparator        comparator_delay        delay against the ramp's length at 0.75 V and 0.90 V, saturated
                                          delay at 30 mV and 300 mV of overdrive
offset            offset_sweep            Vref / VDD of OFFSET 0 to 15
timing            none                    the plan's figures above
checks            latch_words,            the words that the latch bank captured, for the check below
                  latch_ladder
================  ======================  =====================================================================

The records, and the study and calibrations below, are of the block benches at 992186c, before the Vref string
was raised to 0.6375 to 0.825 of VDD (the offset_trim notes). With the raised string's ratios from offset_sweep
in place of the offset section, calibration picks GAIN 3 and OFFSET 15 at tt (full scale 336.2 mV) and GAIN 7
and OFFSET 10 at ff (342.2 mV), and ss still has no pair in range.

Commands
--------

=========================================================  ========================================================
command                                                    output
=========================================================  ========================================================
``python3 -m gibladder model --corner C``                  trim words, timing, T_1 to T_31 and every figure;
                                                           ``--gain G --offset O`` sets the words
``python3 -m gibladder calibrate --corner C``              the words that calibration picks, with every figure
``python3 -m gibladder study``                             the table below
=========================================================  ========================================================

Checks
------

The tests run an ideal record (equal taps, widths that make code 1 as wide as the others, a straight ramp,
constant delays) and find 32 codes, INL and DNL within 0.01 LSB, the full scale of 16 tap delays at the
word's slope and an SNDR within 1 dB of 6.02 N + 1.76 less the 0.5 dB back-off. A 128-point record of three
cycles samples the quantisation error at 128 phases rather than as white noise, and for independent uniform
errors its mean square would spread by about 8 % rms (0.35 dB), so 1 dB is about three times that. One
reference pulse moved later by a known time changes the four codes beside its two edges by that time over the
LSB, with the signs the ladder's order gives. The FFT's SNDR equals a least-squares sine fit of the same codes
within 0.01 dB. The model fed with each corner's ladder and latch records gives the words that the transistor
runs of latch_words and latch_ladder captured, code by code, at tt, ss and ff. This is the first check of the
model against transistor level; the whole-converter transition check comes with the linearity bench.

Study
-----

.. include:: model_study.rst

What the misses cost
--------------------

From the study above (records of the block benches at 992186c; study written by ``make study``). The binding
rows are codes_reached 32, full scale at least 300 mV, DNL at most 0.9 LSB, INL at most 1 LSB and SNDR at
least 26 dB. The prediction rests on single conversions, since the records take the ramp from one conversion
after a DC start. On that footing tt and ff are predicted to meet all five at the calibrated words (full scale
319.7 and 327.3 mV, INL 0.62 and 0.65 LSB, DNL 0.17 and 0.16 LSB, SNDR 29.6 and 30.1 dB), but in continuous
conversion at 80 MS/s the ramp mirror's gate settles over about ten conversions to a lower current and the
ramp is slower: run that way, each input held until settled, the extracted front end at the calibrated words
(GAIN 2 and OFFSET 15 at tt with the 2.0 ns window, GAIN 6 and OFFSET 11 at ff with the 1.3 ns window) was
seen with a full scale below 300 mV at both corners. No bench of the project holds that run; it comes with
``missing:bench:linearity``. ss is predicted to fail all five (19 codes, 251 mV, INL 11.8 LSB, DNL 1.02 LSB,
SNDR 13.8 dB, with no trim pair in range). The ss prediction is listed as ``miss:model_ss_prediction``.

``miss:comparator_delay_budget`` costs most, and only at ss, through the lead. The lead that gives the 30/31
input 0.3 ns of ramp before its crossing at every corner is 10.9 tap delays, set by ff, where (t_d + 0.3 ns) /
T_tap is largest. At ss that lead is longer than its own comparator needs (x_31 is 1.34 ns), so the transfer
sits about 12 codes low even at the top OFFSET word (Vref 0.875 V): inputs from 0.02 V read 13 and up, and T_1
to T_12 all fall at 6.9 mV, below which the comparator's edge comes after the next sampling window has begun
(period margin -2.14 ns) and the input reads 0. The 131 conversions from 6.9 mV to 0.02 V read 12 or 13
instead of 0. At tt and ff the period keeps 3.08 and 6.13 ns. With the comparator at its limit at every corner
the lead is 4.6 tap delays, the ss period keeps 0.58 ns, 25 codes are reached and SNDR rises to 23.4 dB, but
ss still fails: T_7 to T_31 lie 12.7 mV apart on average, a full scale of about 405 mV at GAIN 0, the slowest
word. The ss ladder is 1.55 times slower than tt's while GAIN 0's ramp (48.8 against 52.0 mV/ns at tt, from
the bench's fixed 10 uA reference) is only 6 % slower, so no word brings the full scale inside the 340 mV
range and T_1 to T_6 fall at or below 0 V. The printed full scale, 333 mV, is taken between T_1 at 0 V and
T_31. This is the ramp span against the ladder span, the sizing step's (``missing:code:sizing``), and not a
listed miss of a block: the ramp's current reference is not yet drawn, and whether its current follows the
ladder's corner is part of that step. At tt and ff the delay at its limit changes INL and DNL by less than 0.1
LSB.

``miss:sample_ramp_vtc_bow``, with ``miss:sample_ramp_settling_bow`` (the VTC bench converts through the
sampling switch, so its crossings hold the sampling step's residue as well), costs 0.54 LSB of INL at tt and
0.50 LSB at ff, half of the 1 LSB limit, and 1.7 and 0.7 dB of SNDR. It does not break a binding row.

``miss:comparator_delay_variation`` costs less than 0.1 LSB of INL at every corner. A constant delay even
lowers SNDR by 0.5 dB at tt and 0.8 dB at ff: the delay's dependence on the ramp's length partly offsets the
VTC bow. At ss, where the transfer is cut at the bottom, a constant delay moves the cut from 6.9 to 16.3 mV
and the clip errors from 131 to 37, and reaches no code more.

``miss:sample_ramp_memory`` costs nothing that the study can see (0.2 dB at ff, within the record's spread).
At 3/128 of the rate consecutive samples differ by at most 2 sin(3 pi / 128) = 0.15 of the amplitude, about 22
mV against the bench's 340 mV far step, so even ff's 13.0 mV shift acts at under 1 mV. The memory term acts on
the transition check, where each conversion follows one from a far code (``missing:bench:transitions``), and
at high input frequencies.

``miss:ref_pulse_widths`` costs at most 0.05 LSB of DNL (0.16 against 0.11 LSB at the plan's widths at ff).
The model takes the widths as measured, so the miss is a departure from the plan, not a loss of linearity.

``miss:latch_settle_near_delta`` is not in the model: a latch fires once its overlap reaches delta, and
whether its output settles by CLK_SMPL is left to the transistor-level transition check.

Untrimmed, at the reset words, INL is 0.62 LSB at tt and out of range at ss and ff (the stretch row is 2 LSB),
because ff needs GAIN 6 and OFFSET 11 and ss no pair reaches.