Design review
=============

The converter is a single-comparator, pulse-based 5-bit flash ADC on IHP
SG13G2 at 1.2 V. The sample-and-ramp stage turns the input voltage into the
time of one input pulse, and a chain of 32 inverters gives 16 reference
pulses, one for each even inverter output. Sixteen dynamic NAND latches record
which reference pulses the input pulse overlaps, and the decoder turns that
word into a code.

The first version of the plan was reviewed by reading, with small ngspice
checks on the SG13G2 models, from three sides: ordinary operation at tt,
limits and errors, and the budgets (*Design review of the plan*). A finding
seen from more than one side has one row. No specification row was eased, and
each fix below is now part of the plan. Only the inverter_tap and
transmission_gate cells and their tap-delay and on-resistance benches exist so
far, and none of the covering tests or runs is built yet. We therefore name in
each row the key under which the pending list holds its test (see Open items
in the plan).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 28 25 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Code 1 is a whole tap wide.
     - high
     - With ideal devices, W_ref = 0.5 T_tap and W_in = T_tap + 2 delta, code 1
       spans T_2 - T_1 = T_tap while the inner codes span 0.5 T_tap. The LSB
       comes out at 0.517 T_tap and DNL_1 at +0.935, and no single value of
       the pulse-width sum meets the DNL and INL rows together.
     - The reference pulse of latch 0 starts with the others and ends
       T_tap/2 earlier. W_ref is 0.75 T_tap for latches 1 to 15 and
       0.25 T_tap for latch 0, with W_in = 0.75 T_tap + 2 delta.
     - A model unit test with ideal timing must give DNL = INL = 0, and the
       linearity bench runs at each corner. Not built yet
       (``missing:code:model``, ``missing:bench:linearity``).
   * - 2
     - The sampling node does not settle.
     - high
     - After the crossing the ramp runs on to near VDD, so each sample starts
       from about 1.15 V. At tt (2.0 ns window, 32 uA, 400 fF) the residue is
       84.5 mV at Vin = 0.02 V and 49.4 mV at 0.34 V, which leaves a bow of
       0.74 LSB after the end-point line. The follower settles with
       tau = 1/((gm/I) slope), about 0.9 ns.
     - A switched mirror leg of about 3 I_ramp adds current to the follower
       during the sampling pulse only. The residue must vary by less than
       0.1 LSB across the input range in the tt and ff windows.
     - The settling bench is built and runs on the extracted sample_ramp:
       2.94, 3.02 and 0.90 mV after the end-point line at tt, ss and ff, so
       only ff meets the target. Listed as
       ``miss:sample_ramp_settling_bow`` (block notes, sample_ramp).
   * - 3
     - The sampling step kicks the ramp mirror gate.
     - high
     - At each sampling edge the ramp node steps by 0.3 to 0.7 V, depending on
       the input. The step couples into the shared mirror gate through the
       gate-drain capacitance of the output devices. The INL of the VTC
       crossing time is 0.81 LSB at tt and 1.14 LSB at ff, against 0.21 LSB
       with the gate held ideal.
     - The mirror gate is decoupled to VDD by at least 2 pF of cap_cmim, or by
       a MOS capacitor of equal value. The bow of the voltage-to-time
       converter alone must stay at or below 0.5 LSB at each corner.
     - The VTC linearity bench is built: 6.99, 4.13 and 6.42 mV
       input-referred at tt, ss and ff, so only ss meets 0.5 LSB. Listed as
       ``miss:sample_ramp_vtc_bow``. The gate is decoupled by 2.2 pF and its
       tracks in the mirror are shielded (finding S4).
   * - 4
     - Calibration has no answer when the gain target is out of range.
     - high
     - The half-width fault halves every output unit of the ramp mirror, so
       the mirror ratio halves at each word. GAIN 15 then reaches about 226 mV
       of full scale at tt and 168 mV at ff, and the rule "smallest GAIN with
       full scale of at least 310 mV" has no answer. The routine raises and
       the bench crashes. Because signoff counts a crash as no catch, the
       fault entry would fail on a correct design.
     - The routine returns GAIN 15 (or the nearest end word of OFFSET) with
       trim_in_range = 0, and the bench prints all figures and exits 0.
       Terminal-based INL removes the gain error, so INL cannot catch the
       half-width ramp mirror fault. The fault entry therefore names the
       full-scale row (spec:full_scale), not inl.
     - The ramp_mirror_half_width patch is written and tested on a copy
       (tests/faults/ramp_mirror_half_width.patch). Its fault entry and the
       calibration unit tests wait for the linearity bench and the
       calibration (``missing:fault:ramp_mirror_half_width``,
       ``missing:code:calibration``). The full-scale row is pending as
       ``pulse_adc:spec:full_scale``.
   * - 5
     - Transitions are undefined once codes have gaps.
     - high
     - With W_in = 110 ps, below W_ref at tt, a rising ramp reads 0, 1, 0, 3,
       0, 5 and so on. A change from code k-1 to k then exists only for
       k = 1, the LSB cannot be formed, and the bench crashes, which counts as
       no catch.
     - T_k is the lowest input on the rising ramp at which any code of k or
       more is first seen. When code 1 or code 31 is never seen, dnl_lsb and
       inl_lsb print 32.
     - Measurement unit tests with gaps, with a missing top code and with a
       missing bottom code, and the short_input_pulse fault entry. Not built
       yet (``missing:bench:linearity``, ``missing:fault:short_input_pulse``).
   * - 6
     - CI cannot finish within 60 minutes with whole-converter transients.
     - high
     - One 12.5 ns conversion of the extracted converter (about 1,000 PSP
       devices) takes 20 to 30 s on one core, and 28 s was measured for
       1,000 switching devices. The first plan needed at least 22 conversions
       for each sample, so 40 samples would take 1.5 to 6 h on 2 cores.
     - Each corner and sample is characterised on the block netlists of
       tdc_core and front_end that ``signoff extract`` writes. Whole-converter
       transients are kept for the 0/1, 15/16 and 30/31 check at the three
       corners, found by bisection with one-conversion runs in parallel. The
       CI table is sized from a measured figure of seconds per ns of the
       extracted converter.
     - The CI log with the time of each bench, once those benches exist, and
       the 40 Monte Carlo samples within their share. Not built yet
       (``missing:bench:linearity``, ``missing:bench:fft``,
       ``missing:bench:power``, ``missing:bench:transitions``,
       ``missing:bench:monte_carlo``).
   * - 7
     - V_S&R moves with the gain word.
     - medium
     - I_ramp also biases the follower. At tt and Vin = 0.18 V, V_S&R is
       0.667, 0.699 and 0.728 V for 22.6, 32 and 42.3 uA, about 6 mV
       (0.6 LSB) for each GAIN step. At ss the real T_1 lands near 62 mV
       instead of 30 mV, and code 31 falls outside the ramp.
     - The t_in characterisation is repeated at the chosen GAIN before OFFSET
       is chosen.
     - The model_error row at each corner. Not built yet
       (``pulse_adc:spec:model_error``, ``missing:code:calibration``).
   * - 8
     - The pulse-width and bow windows allow an SNDR below 26 dB.
     - medium
     - At the edge of the code-width window (1.3 or 1.7 T_tap) the codes
       alternate between 1.4 and 0.6 LSB. With a quadratic bow of 1.0 LSB the
       128-point FFT gives 25.5 dB.
     - W_in + W_ref - 2 delta is held within 1.4 to 1.6 T_tap at each corner
       and sample, and the VTC bow at 0.5 LSB or less (finding 3).
     - FFT bench at each corner, and the Monte Carlo rows. Not built yet
       (``missing:bench:fft``, ``missing:bench:monte_carlo``,
       ``pulse_adc:spec:sndr``).
   * - 9
     - The offset taps and the preamplifier floor miss the needed Vref.
     - medium
     - A follower 32 um wide has a V_SG of 0.452 V at tt, 0.417 V at ss (hot)
       and 0.448 V at ff. At ff the lowest tap (0.62 x 1.32 = 0.818 V) lies
       above the needed 0.77 to 0.80 V, and code 31 falls outside the input
       window. At ss the needed Vref is below the 0.75 V floor of the
       preamplifier.
     - V_SG at tt is 0.48 to 0.50 V (about 20 um at L = 0.5 um), and the
       taps span 0.58 to 0.78 of VDD.
     - Trim sweep bench at each corner. Not built yet
       (``missing:bench:trim_sweep``).
   * - 10
     - The gain range is misstated and falls short at a crossing.
     - medium
     - A range of 9 to 24 units is 0.53 to 1.41 times the reset word of
       17 units, not 0.6 to 1.6. The crossing of ff transistors with wcs
       capacitors needs 1.65 times the tt current.
     - The gain range covers 0.55 to 1.75 times the tt need, crossings
       included, with no step above 15%.
     - Trim sweep bench and the crossings study. Not built yet
       (``missing:bench:trim_sweep``, ``missing:study:crossings``).
   * - N1
     - Two branches were missing from the power table.
     - note
     - The power table left out the sampling window delay chain and the
       follower boost during sampling.
     - Both branches are added to the power table.
     - Power bench at each corner. Not built yet (``missing:bench:power``,
       ``pulse_adc:spec:power``).
   * - N2
     - The short input pulse fault must be cut further to open gaps.
     - note
     - With the pulse widths of finding 1, an input pulse just below the
       reference width no longer opens gaps.
     - The fault cuts W_in below T_tap - W_ref + 2 delta (about 0.25 T_tap),
       which is still below the reference pulse width.
     - The short_input_pulse fault entry. Not built yet
       (``missing:fault:short_input_pulse``).

Open concerns
-------------

Two concerns were raised without a failing number and are left to the
designers. They have no row.

- The clipping window for code 31 against the comparator delay at each
  corner.
- The Vref offset range once the current-dependent shift of V_SG is included.

Second review
-------------

A second reading of the plan and the specification, with nothing simulated,
found two further cases. Neither is covered by a test yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - No gating simulation converts two different inputs one after the
       other. A latch left low by a precharge that is too short at ss would
       corrupt the next word. A slow mirror gate (2 pF at about 0.1 mS
       settles in about 20 ns, longer than the 12.5 ns period) would carry
       memory from one conversion into the next. The one-conversion
       transition check, the power bench with its constant input and the
       memoryless model all hide both effects.
     - In the whole-converter transition check, each measured conversion is
       preceded by one at 12.5 ns spacing from a far code and by one from an
       adjacent code, at each corner. A wrong word or a shifted transition
       counts in model_error_lsb.
     - At block level, the latch bank bench latch_words converts codes 11,
       14, 11, 1 and 31 back to back at 12.5 ns at tt, ss and ff on the
       extracted bank, and the rows back_to_back_words, precharge_margin,
       precharge_restore_margin and capture_settle_margin hold it in CI. The
       latch_bank block notes give the run and its figures. The
       whole-converter check is not built yet (``missing:bench:transitions``).
       The sample_ramp memory bench is built and shows the slow mirror gate:
       a shift of 3.4 mV to 13 mV after a far input, against 1 mV
       (``miss:sample_ramp_memory``), so no memory row holds it yet and the
       case stays listed as ``miss:review2_back_to_back_conversions``.
   * - R2
     - codes_reached counts codes that lie outside the 0.02 V to 0.36 V input
       range. Full scale may be up to 355 mV and the offset steps are 16 mV,
       so T_1 can land at 38 mV and code 31 then begins at 371 mV. A bench
       that ramps 2 LSB past the range still reports 32 codes.
     - Codes are counted only for inputs from 0.02 V to 0.36 V. GAIN and
       OFFSET are chosen together so that T_1 and T_31 both lie inside the
       range, with finer trim steps where no pair of words does.
     - Not built yet (``missing:bench:linearity``,
       ``missing:code:calibration``). Listed as
       ``miss:review2_codes_outside_input_range``.

Review of the trim and range change
-----------------------------------

The changes that answered R1 and R2 were read again, with small ngspice
checks of a 20 um by 0.5 um follower at the corners' ramp currents. The gain
and offset steps, the half-width fault and the back-to-back rule held. Five
further cases were found, and the plan carries their fixes. The numbers are
the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix in the plan
     - Covered by
   * - 13
     - With the follower boost on for the whole 2.0 ns window, the node is
       released at the V_SG of 4 I_ramp, 0.668 V to 1.002 V at tt and
       0.636 V to 0.969 V at ss. Code 31 would need Vref above the top taps,
       and at ss the converter reads about code 9 at 0.02 V, so at most 23
       codes lie in the range.
     - The boost ends about half the window before the gate opens. The
       remaining residue, 50 mV to 60 mV and nearly the same for every
       input, enters the Vref budget, and the taps move to about 0.61 to
       0.81 of VDD.
     - The settling bench reports the mean residue: 92.7, 76.4 and
       126.6 mV at tt, ss and ff, above the 50 mV to 60 mV assumed here,
       which puts V_S&R of the top input at 0.81 VDD at ss (finding S2). The
       trim sweep is not built yet (``missing:bench:trim_sweep``).
   * - 14
     - A back-to-back bisection at every transition takes 24 to 54 minutes
       of CI on 2 cores, beside 46 minutes of other steps.
     - CI keeps the one-conversion bisection and adds one six-conversion
       sequence at the 15/16 transition at each corner, counted in its own
       row. The full sequence runs once for each release. Block-level rows
       hold the effect in CI.
     - The latch bank part is built: latch_words and its four rows (see
       R1) run on the extracted bank at every corner in CI. The transitions
       bench is not built yet (``missing:bench:transitions``), and the
       sample_ramp memory bench misses its target, so it has no row yet
       (``miss:sample_ramp_memory``).
   * - 15
     - The settling target cannot be met as written. With ideal parts the
       residue at 0.02 V and 0.36 V differs by 0.28 LSB to 0.35 LSB over the
       corners, while its bow after the end-point line is only 0.02 LSB to
       0.03 LSB. The linear part is a gain error that trim removes.
     - The target is the residue after the end-point line, at most 0.1 LSB
       at tt, ss and ff, with the mean residue reported for the Vref budget.
     - The settling bench reports both. The target is met at ff only
       (``miss:sample_ramp_settling_bow``, finding S1).
   * - 16
     - The pulse-window target fails on latch 0 by design. W_in + W_ref0 -
       2 delta comes to 1.0 T_tap, outside 1.4 to 1.6 T_tap, and widening
       REF[0] to pass brings back DNL_1 = +0.935.
     - The 1.4 to 1.6 T_tap window holds for latches 1 to 15, and latch 0
       has its own window of 0.9 to 1.1 T_tap.
     - Not built yet: the window rows of the input pulse generator and the
       TDC core (``missing:cell:input_pulse_generator``,
       ``missing:cell:tdc_core``). The latch bank's delta figures, which
       both windows need, are in the latch_bank block notes.
   * - 17
     - The clipping rule has no figure. At ss, if the saturated comparator
       path arrives 50 ps before latch 15's window, every input from
       0.3696 V to 0.3796 V reads 0, and every binding row still passes.
     - clip_errors from the slow ramp counts inputs past either end that do
       not read 31 or 0, and its own row holds it at 0 at every corner. The
       comparator bench reports the saturated path delay against the start
       of latch 15's window.
     - The comparator's delay bench reports the saturated delay at every
       corner (2190, 3221 and 1641 ps on the extracted block, in the
       comparator block notes). The clip_errors row is not built yet
       (``missing:bench:linearity``), and the check against latch 15's
       window waits for ``missing:cell:tdc_core``.

Findings of the sample-and-ramp build
-------------------------------------

The extracted sample_ramp block and its four benches, with schematic runs in
which parts were made ideal one at a time, showed five more cases. The figures
are in the sample_ramp block notes.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The settling bow comes from the sampling switch, not from the
       follower. With ideal currents the residue after the end-point line
       is 0.49 to 0.59 mV with an ideal switch and 0.8 to 3.8 mV with six
       transmission gates, because their on-resistance and channel charge
       change with the node voltage.
     - Twelve transmission gates with three times as much PMOS as NMOS.
       The target is still met at ff only.
     - settling bench, ``miss:sample_ramp_settling_bow``.
   * - S2
     - The boost leg at about 3 I_ramp from the shared mirror gate raises
       the mean residue from 69 mV to 120 mV at tt (first sizing) and does
       not lower its bow. The mirror gate also stood about 27 mV low while
       it was on.
     - The boost is built as the plan asks and its timing is an input, so
       the timing generator can end it sooner. A boost leg on a gate of its
       own was tried in the schematic: it lowered the memory shift by about
       a fifth and the settling bow from 3.3 to 2.7 mV at tt, and was not
       built.
     - settling and memory benches.
   * - S3
     - The extracted ramp node is about 860 fF, not 400 fF, so 2 uA units
       gave at most 275 mV of full scale at tt and 198 mV at ff.
     - 3.3 uA units (3 reference units on the 10 uA IREF) and 12 fixed
       units, with the follower widened to 40 um. The word nearest 320 mV is
       now 7, 1 and 14 at tt, ss and ff.
     - vtc_linearity and gain_range benches.
   * - S4
     - The mirror's Metal2 track bundles put RAMP next to the gate track:
       82.2 fF from RAMP to IREF in the extracted block.
     - A VDD track beside every gate track of the ramp mirror (shield
       option of the matched-array generator): 5.4 fF.
     - Extraction of sample_ramp; the memory bench.
   * - S5
     - The mirror gate recovers in about 40 ns, so the crossing time
       depends on the previous input by 3.4 mV to 13 mV.
     - Not fixed. A larger decoupler helps slowly (3.2 mV at tt with five
       times the capacitance, in the schematic of the first sizing). The
       kick is the sampling step of RAMP through the output devices'
       gate-drain capacitance, and about three quarters of it is still on
       the gate one period later.
     - ``miss:sample_ramp_memory``.

Findings of the comparator build
--------------------------------

The extracted comparator and its three benches, with schematic runs of the
tries, showed five more cases. The figures are in the comparator block notes.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The comparator decides 2.50, 3.47 and 1.88 ns after the crossing at
       tt, ss and ff, while latch 15's window opens 0.47, 0.74 and 0.32 ns
       after CLK_REF. An input at the top of the range crosses Vref just
       after the gate opens, so the gate must open about 2 ns (3 ns at ss)
       before the ladder starts. The ss period has 1.2 ns of margin, and at
       ss the ramp has only 0.18 V of headroom above a 0.90 V Vref, which it
       covers in 3.5 ns.
     - Not fixed. The NMOS pair must stay saturated with its common mode
       0.18 V below VDD, which keeps it narrow, long and in strong
       inversion, and the preamplifier has 25 uW. A faster preamplifier
       (more current, a lower Vref range, or a load that needs less
       headroom than a PMOS diode) and the gate opening's lead in the timing
       generator are to be decided together.
     - ``miss:comparator_delay_budget`` (tests/test_comparator.py, an
       expected failure on the schematic at tt).
   * - C2
     - The delay depends on how long the ramp ran before the crossing by
       1.41, 7.45 and 3.12 mV input-referred, against 1 mV. A short ramp
       finds X still settling from its precharge at VDD.
     - Not fixed. Eleven variants were tried on the schematic (listed in
       the block notes). Ending the precharge half a window early reverses
       the sign of the error instead of removing it.
     - ``miss:comparator_delay_variation``.
   * - C3
     - Behind the 15 kOhm of the tap string and with no capacitor, Vref
       moves by 55 to 113 mV over a period, mostly at the sampling step, and
       by 6.5 to 13.3 mV at the crossing. The kicks shift the edge by 11.5
       mV at tt and 16.1 mV at ff.
     - The offset trim's decoupling capacitor must hold Vref through the
       sampling step. Its kick bench is to use the extracted comparator.
     - ``missing:cell:offset_trim``; the comparator_kickback bench.
   * - C4
     - The extracted node X carries 19.3 fF of wiring beside about 7 fF of
       devices, and DP 20.0 fF, which makes the extracted delay 1.0 ns
       longer than the schematic's at tt.
     - Not fixed. Two layouts were tried on the extracted block. A load
       flipped to face the pair, with the latch row's X track over the gap
       between the DN and OUT0 straps, cut the delay by 4 % but raised the
       spread at tt to 1.88 mV. Shielding the gate tracks of the pair and
       the load as well cut the ramp kick from 6.2 to 3.8 mV and met the
       spread at ff (0.83 mV), but raised it to 2.09 mV at tt. Of what is
       left on X, 5.4 fF couple it to INN and 4.3 fF to DP, mostly in the
       pair's and the load's bundles. Neither layout was kept.
     - The comparator_delay bench on the extracted block.
   * - C5
     - The comparator draws 29.6 uW at tt against the 25 uW of the power
       plan, 37.1 uW at ff.
     - Not fixed. The tail's 15 uA is the least that keeps the delay near
       2.5 ns.
     - The comparator_delay bench's power figure; ``missing:bench:power``.

Findings of the model study
---------------------------

The time-domain model and calibration answered two findings of the review of
the front-end blocks. The run is the model study of the model notes, from the
block benches at 992186c; it is a prediction, not a sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 25
     - The block misses had no converter figure.
     - The model takes the comparator's delay against the ramp's length,
       the memory shift at both ends of the range and the VTC's nine
       points, and the study idealises each term in turn. As built, tt and
       ff are predicted to meet codes_reached, full scale, DNL, INL and
       SNDR. The VTC bow costs about 0.5 LSB of INL at tt and ff; the
       delay spread, the memory shift and the pulse widths cost less than
       0.1 LSB each. ss is predicted to fail all five: the comparator's
       delay at ff sets a lead that leaves ss's lowest inputs without an
       edge inside the period, and at ss even GAIN 0 gives a full scale of
       about 405 mV.
     - The model study; ``miss:model_ss_prediction``; the ss causes go to
       ``miss:comparator_delay_budget`` and ``missing:code:sizing``.
   * - 29
     - The clipping check could not see the EN path.
     - The model's clipping ramp runs from 0 V to 0.66 V, 0.3 V past the
       range, with EN's time at the latches and the comparator's delay at
       30 mV and 300 mV of overdrive (the 300 mV figure from a tenth
       conversion added to the comparator_delay bench) as inputs. clip_errors is 0 at tt and ff and 131 at ss,
       where the transfer is cut at the bottom. EN's time is the plan's
       until the timing generator is drawn.
     - The model study's clip errors; the transistor-level conversions at
       0 V and 0.66 V come with ``missing:bench:transitions``.

Findings of the crossings
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - X1
     - At ss, 1.08 V and -40 C the precharge pulse lost its depth in the
       drivers, and every captured word was zero.
     - Three NANDs, four predrivers and four drivers, and one long-channel
       delay stage.
     - The latch_cold bench and its four rows.
   * - X2
     - At ss, -40 C the top input sampled above every Vref word.
     - Top tap raised to 0.825 VDD, settling 9 mV below it. A wider
       follower would double the settling bow.
     - The ramp_top bench, its two rows, miss:sample_ramp_top_ramp_time.

Corrections to the notes
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - D1
     - Four statements claimed more than held: full scale, the ss word
       nearest 320 mV, the latch delta, power.
     - Each states its condition: single conversions, tt and ff only,
       ideal ramps; power seen above 600 uW.
     - The model and block notes; two pending rows.
