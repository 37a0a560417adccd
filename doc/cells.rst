Cells
=====

The primitives share one row template. The NMOS sits above a substrate-tie rail (VSS), the PMOS below an
n-well-tie rail (VDD), and the gates and the output are joined in the gap between them. Rails, n-well and
ties run to within half a spacing of both cell edges, so cells placed side by side in a row share them.
Every cell is 4.55 um high. Ports are labelled on Metal1 or Metal2 in the top cell, and the LEF abstract is
written from the drawn cell. signoff judges each cell on its own, so the abutted row is judged once the
ladder block is drawn (missing:cell:reference_time_generator in the pending list).

All figures below come from ``make figures`` run on 2026-12-22 at commit 3bd884a. That target
runs ``signoff sim signoff/pulse_adc.toml BENCH --corner CORNER`` (signoff 1.6c), which simulates the
benches in benches/ on the netlists that signoff extracts from the layout. The corners are those of the
specification.

=======  ==========  =========  =============
corner   process     VDD        temperature
=======  ==========  =========  =============
tt       tt          1.2 V      27 C
ss       ss          1.08 V     125 C
ff       ff          1.32 V     -40 C
=======  ==========  =========  =============

inverter_tap
------------

One stage of the reference ladder. Two stages make one tap, and the plan asks for T_tap = 250 ps at tt.

=====  =========  ===================
port   direction  layer
=====  =========  ===================
IN     input      Metal1
OUT    output     Metal1
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  ===================

==============  ======  ======  =======
device          W       L       fingers
==============  ======  ======  =======
NMOS            0.5 um  0.245   1
PMOS            1.0 um  0.245   1
==============  ======  ======  =======

The cell is 1.845 um by 4.55 um. We set the delay with the channel length rather than with added load,
because the pulse generators and the timing generator are built from the same inverter and must scale with
it over PVT. At the minimum length the stage is too fast for the target. A longer channel also lowers the
threshold mismatch of each stage, which adds to the spread of the tap spacing.

The bench (benches/inverter_tap_delay.sp) drives a chain of 13 stages from a 50 ps edge. Each stage drives
the next one and two more inverter inputs, which is the load of a ladder tap that also feeds a rising-edge
pulse generator. The tap delay is a quarter of the time from the falling edge at stage 2 to the falling
edge at stage 10, on the edge that a rising CLK_REF sends down the ladder.

=======  ==============  ===========
corner   tap_delay_ps    plan target
=======  ==============  ===========
tt       248.0           250
ss       385.1           390
ff       170.1           168
=======  ==============  ===========

The same bench on the schematic netlist gives about 272 ps at tt. The kit's device models add an estimate
of front-end wiring when no layout areas are given (pre_layout = 1), and that estimate is larger than the
wiring extracted from this cell.

A test (tests/test_hand_calc.py) compares the tt delay of the schematic bench with C·V/I. The node
capacitance comes from the charge that one stage of the loaded chain draws from its own supply over a
clock period (about 16 fF), and the drive currents from the devices at full gate voltage with the drain at
VDD and at VDD/2. A step input gives C·VDD/(2·I) per stage. The input is the previous node ramping over
about twice that time, which we add in quadrature. The estimate comes to about 0.85 of the simulated
delay, and the test holds it between 0.7 and 1.3, so a factor of 2 in either figure fails it.

transmission_gate
-----------------

NMOS and PMOS in parallel between A and B. The NMOS body is at VSS and the PMOS body at VDD. EN drives the
NMOS gate and EN_B the PMOS gate.

=====  =========  =====================
port   direction  layer
=====  =========  =====================
A      inout      Metal2
B      inout      Metal2
EN     input      Metal1 (left)
EN_B   input      Metal1 (right)
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  =====================

==============  ======  ======  =======
device          W       L       fingers
==============  ======  ======  =======
NMOS            1.0 um  0.13    2
PMOS            2.0 um  0.13    2
==============  ======  ======  =======

The cell is 2.46 um by 4.55 um. The on-resistance bench (benches/transmission_gate_ron.sp) holds A and B
10 mV apart, sweeps their common level from 0.4 V to 0.9 V with the gate fully on at the corner's supply,
and reports the largest and smallest resistance over the sweep.

=======  ============  ============
corner   ron_max_ohm   ron_min_ohm
=======  ============  ============
tt       5518          1687
ss       12510         2027
ff       2394          1270
=======  ============  ============

The peak lies near 0.5 V, where the NMOS has lost most of its overdrive to its threshold and body effect
and the PMOS has not yet gained much. This size suits the Vref tap select of the offset trim, which carries
no current. It is too small for the sampling gate. With the 400 fF sampling capacitor, 12.5 kOhm at ss
gives a time constant of 5 ns against a 3.1 ns sampling window, so the sampling instance needs about ten
times the width. That size will be set in sample_ramp together with the follower boost, against the
settling bench (missing:bench:settling in the pending list).
