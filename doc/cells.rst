Cells
=====

The primitives share one row template. The NMOS sits above a substrate-tie rail (VSS), the PMOS below an
n-well-tie rail (VDD), and the gates and the output are joined in the gap between them. Rails, n-well and
ties run to within half a spacing of both cell edges, so cells placed side by side in a row share them.
Every cell is 4.55 um high. Ports are labelled on Metal1 or Metal2 in the top cell, and the LEF abstract is
written from the drawn cell. signoff judges each cell on its own, and the abutted rows are judged in the
reference_time_generator block (see the block notes).

The figures of inverter_tap and transmission_gate come from ``make figures`` run on 2026-12-22 at commit
3bd884a, those of mirror_array and diff_pair from the same target at commit 6ce170c, and those of
cmim_array and rppd_string from the same target at commit 2276578. That target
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
EN     input      Metal1 (left, below the NMOS gate)
EN_B   input      Metal1 (right, above the PMOS)
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  =====================

==============  ======  ======  =======
device          W       L       fingers
==============  ======  ======  =======
NMOS            1.0 um  0.13    2
PMOS            2.0 um  0.13    2
==============  ======  ======  =======

The cell is 2.46 um by 4.55 um. The gate pads share their gap bands with the A and B bars, so each pad is
carried on Metal1 past its device, EN down beside the NMOS and EN_B up beside the PMOS. The pin is the
0.30 um at the end, where a Via1 lands clear of the bars. The on-resistance bench (benches/transmission_gate_ron.sp) holds A and B
10 mV apart, sweeps their common level from 0.4 V to 0.9 V with the gate fully on at the corner's supply,
and reports the largest and smallest resistance over the sweep. The same bench at commit 783bb0d, after
the gate pads were carried past the devices, gives the same figures to four digits.

=======  ============  ============
corner   ron_max_ohm   ron_min_ohm
=======  ============  ============
tt       5518          1687
ss       12510         2027
ff       2394          1270
=======  ============  ============

The peak lies near 0.5 V, where the NMOS has lost most of its overdrive to its threshold and body effect
and the PMOS has not yet gained much. The offset trim's tap select, which carries no current, uses this
size at a 0.5 um channel (vref_switch) to keep its leakage low. It is too small for the sampling gate.
With the 400 fF sampling capacitor, 12.5 kOhm at ss gives a time constant of 5 ns against a 3.1 ns sampling window, so the sampling instance needs about ten
times the width. That size will be set in sample_ramp together with the follower boost, against the
settling bench (missing:bench:settling in the pending list).

nand2
-----

The two-input NAND of the pulse generators and the timing generator. It is drawn on the same row template
as inverter_tap, so the two abut in a row with shared rails and n-well. Two NMOS in series run from Y to
VSS, and two PMOS in parallel from Y to VDD.

=====  =========  ===========================================
port   direction  layer
=====  =========  ===========================================
A      input      Metal1 (left of the NMOS)
B      input      Metal1 (right of the NMOS)
Y      output     Metal1 (bar in the gap, to the right edge)
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  ===========================================

=============  ====================================  ==============
parameter      default                               range
=============  ====================================  ==============
nmos_width     0.75 um (each of the series pair)     0.3 to 8 um
nmos_length    0.245 um                              0.13 to 2 um
pmos_width     0.75 um (each of the parallel pair)   0.3 to 8 um
pmos_length    0.245 um                              0.13 to 2 um
=============  ====================================  ==============

B drives the NMOS next to Y and A the one next to VSS. B is the input that arrives last in the pulse
generators. When it rises, the A device is already on and the inner node already sits at VSS, so only Y
has to be discharged and the delay from B is the shorter one. The default length is that of inverter_tap,
which lets the gate delays track the ladder over PVT.

The cell is 2.69 um by 4.55 um. The NMOS and the PMOS are each one PCell of two fingers, and in both the
left finger is A and the right finger B, so each input is one poly line through the gap. LVS sees
two devices in series and two in parallel, because the fingers of each PCell have different gates. A's
contact sits left of the Activ and B's right of it. B's contact is placed 0.25 um below the gate bar, so
that its landing clears the Y bar that runs over it to the right edge. The inner NMOS strip connects to
nothing, and below a width of 0.565 um it is lengthened toward the VSS rail to meet the Metal1 area rule.
Every pin landing is at least 0.26 um by 0.5 um, which takes a Via1.

Two limits come from the layout rather than the devices:

- A width must be 0.3 um or more. Narrower fingers come out of the PCell with their Activ widened at the
  contacts, past the edge that the gate bars are placed against.
- The two lengths may differ by 0.15 um at most. A larger difference brings the A line of one device
  closer than the poly space to the B line of the other, where they meet in the gap.

A test abuts inverter_tap, two nand2 and inverter_tap from the built GDS files and requires each rail
and the n-well to be one piece along the row.

Matched arrays
--------------

mirror_array and diff_pair share one generator. Every drawn device is one island of Activ with the same
width, length and fingers, so each device sees the same diffusion edges. A unit is two such devices. The
two halves of every unit go to a pair of positions that are point-symmetric about the centre of the array,
so the centroid of every group lies exactly on the array centre, whatever the unit counts are. Pairs are
handed out from the centre outwards, each to the group that is furthest behind its share, and among groups
that are close to it, to the one whose devices lie furthest away. Every group is thereby spread over the
whole array rather than kept in one block. Positions left over become dummies.

Each row has a dummy device at both ends. Its gate, source and drain are tied to the body net, so LVS drops
it as a shorted dummy. Rows are placed in pairs that face each other across a shared source rail. The gate
contact sits over the first finger on the drain side, and drains and gates rise in Metal1 to a bundle of
Metal2 tracks, one track for each net. The tracks end in Metal3 straps at the right, which are the ports.
The whole array sits in a guard ring of its own, drawn by guard_ring. A PMOS array has an n-well-tie ring
in one n-well, and an NMOS array a substrate-tie ring.

The channel length must be at least 0.5 um, because the gate contact's Metal1 lies between the source and
drain strips of the first finger. At 0.5 um a diode-connected device's gate and drain vias, which land on
the same track, come 0.15 um apart, under the Metal1 space, so the generator bridges them in Metal1 where
they are closer than that. The comparator's load (comparator_load) is the first size that needs it; every
earlier cell's layout is unchanged by it (XOR against the layouts of commit 37f0d5c).

A PMOS array taller than the latch-up rule allows (a device more than 18 um from the ring) gets a band of
ties between two pairs of rows, joined to the ring in Metal1. With ``shield`` set, a track on the body net
runs beside every gate track in every bundle, tied to the ring at both ends, and a body strap runs beside the
gate strap. The ramp mirror of sample_ramp uses it, because there the outputs swing by 0.5 V every
conversion and the gate is a high-impedance node. The shield took the extracted coupling from RAMP to the
mirror gate from 82.2 fF to 5.4 fF. Most of what is left lies between the drain strips and the gate poly
inside each device, where no track can reach.

Beside every GDS, the generator writes its record of the matched arrays in it (build/gds/CELL.matched.json):
each matched cell with its kind, the tie kind of its ring and the Activ span and role of every device in
every row, and each placed instance. A block that places a mirror will list it there in the same way, so
no mirror can be placed without being checked. ``make test`` runs ``python3 -m gibladder.layout_check`` on
every built GDS. For each instance it finds in the GDS, the check needs a closed tie ring of the recorded
kind around every device channel of the instance, with contacts on all four sides, and a device at both
end slots of every row, recorded there as a dummy. An instance in the GDS that the record does not list
fails, as does a listed one that is not found. A missing GDS or record, or a garbled record, stops the
check with exit code 2.

guard_ring
----------

A closed ring of Activ with a full Metal1 ring over it and a row of contacts along every side. A ptap ring
carries pSD 0.03 um past its Activ and ties the substrate to VSS. An ntap ring sits in an n-well ring
0.24 um wider on both sides and ties the well to VDD. The ring is drawn from plain shapes rather than from
the kit's ntap1, so it has no nBuLay and the ntap1 width rule (NBL.a) does not apply to it.

=====  =========  =================================
port   direction  layer
=====  =========  =================================
VSS    ground     Metal1, bottom side (ptap ring)
VDD    supply     Metal1, bottom side (ntap ring)
=====  =========  =================================

=============  ========  ===========
parameter      default   range
=============  ========  ===========
tie            ptap      ptap, ntap
inner_width    4 um      1 to 400 um
inner_height   4 um      1 to 400 um
ring_width     0.5 um    0.3 to 2 um
=============  ========  ===========

signoff's LVS refuses a schematic that holds no device, and a guard ring is only ties. The pending list
therefore holds pulse_adc:lvs:guard_ring as a limit of the tool. The layout check stands in for it on the
built cell: the tie ring and the Metal1 ring must each be one closed piece, contacts must join them on every
side, no contact may lie off the ring, the port label must be the ring's net and lie on the metal, and the
cell may hold no device.

mirror_array
------------

The registered mirror_array is the generator's reference case: a PMOS reference of 5 units, diode-connected
at REF, a fixed output of 7 units and binary outputs of 1, 2, 4 and 8 units. Its figures below set the
device size of the converter's ramp mirror, ramp_mirror, which is a size of the same generator with its
own counts (see sample_ramp in the block notes).

=====  =========  ==========================================
port   direction  layer
=====  =========  ==========================================
REF    inout      Metal3 strap (reference drain and gates)
OUTk   inout      Metal3 strap, one for each output
VDD    supply     Metal1, bottom side of the ring (PMOS)
VSS    ground     Metal1, bottom side of the ring (NMOS)
=====  =========  ==========================================

=============  ==============================  =============
parameter      default                         range
=============  ==============================  =============
device         pmos                            pmos, nmos
width          4 um (a unit is two devices)    0.15 to 10 um
length         1 um                            0.5 to 5 um
fingers        1                               1 to 8
reference      5 units                         1 to 16
outputs        7, 1, 2, 4, 8 units             1 to 32 each, at most 8 outputs
rows           4                               1 to 16
=============  ==============================  =============

The registered cell has 4 rows of 14 positions between the dummies, 54 devices, 2 fill dummies and 8 end
dummies, and it is 39.5 um by 34.6 um. Its placement is committed as a test case.

The ratio bench (benches/mirror_array_ratio.sp) sinks 10 uA from REF and holds every output at one voltage
that sweeps the ramp's range, 0.5 V to 0.9 V, each output through its own zero-volt source that reads its
current. It reports, for each output, the largest error of the output current against units_k / 5 times
the reference current over the sweep.

=======  ======================  =====================  ===============  ==============
corner   worst ratio error (%)   error at 0.5 V (%)     at 0.9 V (%)     VSG of REF (mV)
=======  ======================  =====================  ===============  ==============
tt       2.48                    +2.48                  -1.28            400.0
ss       3.17                    +1.41                  -3.17            382.8
ff       4.37                    +4.37                  +0.53            382.6
=======  ======================  =====================  ===============  ==============

Without mismatch every output has the same error, because every unit is the same device at the same
drain voltage, so the error is channel-length modulation against the diode's VSD of about 0.4 V. The
signed ends come from the same deck on build/extracted/mirror_array.spice at the same commit. The
output current falls by 3.8 % (tt), 4.6 % (ss) and 3.8 % (ff) across the ramp range. At ss the top of the
range leaves 0.18 V across the device, close to its saturation voltage, so the error grows fastest there.
The sample-and-ramp stage must size its mirror, or cascode it, against the VTC bow target with these
figures in mind.

With 40 mismatch samples at tt (``signoff sim signoff/pulse_adc.toml mirror_ratio --corner tt --samples
40``), the worst error ranges from 2.49 % to 5.89 %. The one-unit output spreads most, with a sigma of the
figure of 0.92 %, against 0.66 % for the 7-unit output.

A test (tests/test_matched_hand_calc.py) holds every output of the schematic mirror at 0.7 V and tt within
5 % of its unit-count ratio. A swap of the 7- and 8-unit outputs would be 12.5 % off and a swap of the 1-
and 2-unit outputs 50 %, so both fail it.

source_follower
---------------

A PMOS source follower whose body is its source, in an n-well of its own. The n-well ties run along the
bottom of the device and are joined to every source strip in Metal1, so the well is on net S. The drains
are joined by a Metal2 bar across the middle and the gates by a poly bar above the device. A finger taller
than 18 um also gets a column of ties at its left, for the latch-up rule.

=====  =========  =========================================
port   direction  layer
=====  =========  =========================================
D      inout      Metal2 bar across the drains
G      input      Metal1 over the poly bar
S      inout      Metal1 bar over the ties (source and well)
=====  =========  =========================================

=============  ========  ==============
parameter      default   range
=============  ========  ==============
width          40 um     0.3 to 40 um
length         0.5 um    0.13 to 2 um
fingers        8         1 to 16
=============  ========  ==============

A finger narrower than 0.3 um is refused, because the kit's PCell draws it without contacts, which fails
drc and lvs. The default is the follower of sample_ramp, 54.6 um2. It was drawn and passed drc, lvs, pex
and lef at 1 um in 1 finger, 1.2 um in 4 at 0.13 um, 38 um in 2 at 0.13 um, 40 um in 16 at 2 um and
40 um in 1 at 0.5 um.

Switch sizes of sample_ramp
---------------------------

Three more transmission_gate sizes, all at the 0.13 um channel, serve sample_ramp.

=============  ================  ================  =================================================
cell           NMOS              PMOS              use
=============  ================  ================  =================================================
sample_switch  2.4 um in 6       7.2 um in 6       sampling switch, twelve in parallel
trim_switch    1.0 um in 2       4.0 um in 2       one for each trim output of the ramp mirror
boost_switch   4.0 um in 4       8.0 um in 4       the boost leg into the follower
=============  ================  ================  =================================================

Each passes drc, lvs, pex and lef on its own. The PMOS is three times the NMOS in the sampling switch,
because the node sits between 0.55 V and 1.2 V during sampling, where the PMOS carries most of the
current, and a flatter on-resistance over that range gave the smallest settling bow in the schematic
sweep of the block notes.

diff_pair
---------

An NMOS input pair for the preamplifier, cross-coupled: the two devices of the INP side lie on one
diagonal of a 2 by 2 array and those of the INN side on the other, with a dummy at both ends of both rows.
Both sides share the source rail, TAIL, which leaves the array in Metal2 over the right-hand dummies. The
dummies are tied to VSS.

=====  =========  =======================================
port   direction  layer
=====  =========  =======================================
INP    input      Metal3 strap
INN    input      Metal3 strap
DP     inout      Metal3 strap (drain of the INP side)
DN     inout      Metal3 strap (drain of the INN side)
TAIL   inout      Metal3 strap
VSS    ground     Metal1, bottom side of the ptap ring
=====  =========  =======================================

=============  ===============================  =============
parameter      default                          range
=============  ===============================  =============
width          2 um (each side is 2 devices)    0.15 to 10 um
length         0.5 um                           0.5 to 5 um
fingers        1                                1 to 8
units          1 (device pairs on each side)    1 to 8
rows           2                                1 to 16
=============  ===============================  =============

The cell is 11.5 um by 12.1 um. The offset bench (benches/diff_pair_offset.sp) runs the pair from a 20 uA
tail with INN at 0.8 V and both drains held at VDD - 0.3 V by one source, each drain through its own
zero-volt source that reads its current. It steps INP from 30 mV below INN to 30 mV above in 0.05 mV steps
and reports the difference at which the two drain currents are equal. Without mismatch the offset is below
1e-7 mV at all three corners, so the extracted layout adds no systematic offset at DC. With 40 mismatch
samples at tt (``signoff sim signoff/pulse_adc.toml pair_offset --corner tt --samples 40``), the offset
ranges from -10.9 mV to +7.3 mV with a sigma of 4.93 mV.

The Pelgrom estimate is sqrt(2) A_VT / sqrt(W L). The kit's mismatch section (mos_tt_mismatch) sets the
NMOS threshold constant to 3.9 mV um and divides it by sqrt(W L) of each device. A side of 4 um by 0.5 um
then gives 3.90 mV. A test runs the same deck on the schematic pair with seeds 1 to 40 and gets 3.08 mV,
0.79 of the estimate, and holds the ratio between 0.6 and 1.4, so a factor of 2 fails it. The extracted
pair has four dummies that draw their own random numbers, so the same seeds give other samples there.
Forty samples leave the sigma uncertain by about 11 %.

The extracted dummies next to the ring carry the ring's diffusion as their source area (for example
as = 28.7 pm2 in diff_pair), because Magic gives a net's diffusion to the devices on that net. Every
terminal of a dummy is on the body net, so this changes no simulated figure.

cmim_array
----------

The converter's capacitors are arrays of equal cap_cmim units from the kit's cmim PCell. Every unit has
its own MIM, its bottom plate on Metal5 and its top plate on TopMetal1. The registered cmim_array is the
400 fF sampling capacitor, and cmim_decoupler is the ramp mirror's gate decoupler, which the plan asks to
be at least 2 pF. cmim_pair shows the matched form and is signed off with the others.

=====  =========  =====================================================
port   direction  layer
=====  =========  =====================================================
TOP    inout      Metal3 bus along the bottom edge (top plates)
TOPk   inout      Metal3 bus, one for each group, when there are groups
BOT    inout      Metal3 strap along the top edge (bottom plates)
=====  =========  =====================================================

=============  ============================  ========================
parameter      default                       range
=============  ============================  ========================
width          8.12 um (MIM side)            1.14 to 75 um
length         8.12 um                       1.14 to 75 um
groups         4 (units in each group)       1 to 256 each, up to 8
rows           2                             1 to 16
edge           none                          none, ring
=============  ============================  ========================

A unit must hold at least 1.3 um2 of MIM, the kit's smallest device, so a square unit needs sides of
1.145 um or more. With more than one group every count must be even, because the groups are placed
common-centroid by the same point-symmetric pairing as mirror_array. ``edge = "ring"`` puts a ring of
dummy units around the array with both plates on BOT, and LVS drops them as shorted devices.

The top plate cannot leave a unit on TopMetal1 alone, because TopMetal1 needs 1.64 um of width and
space. Each unit therefore has a TopMetal1 tab into a channel on its right, where a stacked via takes it
through a Metal5 island down to a Metal4 line of its group. The lines run down the channel to a Metal3 bus
for each group below the array. The bottom plates are joined down each column in Metal5 and across the
top by a Metal5 bar, which drops to the BOT strap. Rows are 1.72 um apart, so that the top plates of
neighbouring rows keep their TopMetal1 space. The channel is 3.65 um wide for one group and 0.51 um wider
for each further group. The kit's PCell sets its top plate inside or outside the MIM edge depending on
the Vmim grid (0.28 um inside for 8.12 um units), so the tab is drawn 1 um into the plate that the PCell
gave.

===============  ===============  =============  ===============  =========
cell             units            size (um)      MIM area         area
===============  ===============  =============  ===============  =========
cmim_array       2 x 2 of 8.12    22.5 x 21.3    264 um2          478 um2
cmim_decoupler   3 x 3 of 12.8    48.3 x 45.1    1,475 um2        2,181 um2
cmim_pair        4 + 4 of 5.0     53.9 x 29.3    600 um2 [#]_     1,578 um2
===============  ===============  =============  ===============  =========

.. [#] with its 16 dummies

The capacitance bench (benches/cmim_array_capacitance.sp) drives each top plate with 1 V AC at 1 MHz with
its bottom plate at ground, and reports the capacitance from the source current. A second copy of each
cell has both plates on one source, so only their capacitance to the substrate carries current. The bench
prints every figure in fF, the second copy's as the bottom plate's parasitic.

=======  ================  ================  ==================  ==================
corner   cmim_array (fF)   its plates to     cmim_decoupler      its plates to
                           substrate (fF)    (fF)                substrate (fF)
=======  ================  ================  ==================  ==================
tt       412.7             13.2              2268                40.0
ss       452.4             13.2              2490                40.0
ff       373.1             13.2              2047                40.0
=======  ================  ================  ==================  ==================

The corners follow the kit's capacitor corners, 1.1 times the area term at wcs (ss) and 0.9 times at
bcs (ff), so the decoupler keeps 2.05 pF at ff. The extracted cmim_array is 11.9 fF (3.0 %) above its
four units. Its netlist (build/extracted/cmim_array.spice) has 5.5 fF of wiring between TOP and BOT and
6.5 fF from TOP to the substrate, which the bench sees together, and 6.7 fF from BOT to the substrate.
The decoupler is 37.8 fF (1.7 %) above its units. The sizing code must take the extracted figure, not
the unit count, for the ramp slope.

The unit's capacitance by hand is the kit's area term, 1.5 fF/um2 (cap_carea in cap_typ), times
8.12 um x 8.12 um, plus its perimeter term, 0.04 fF/um (CJSW of cmim_core), times 32.48 um, which is
98.90 fF + 1.30 fF = 100.20 fF. Four units give 400.8 fF and nine units of 12.8 um give 2230.3 fF. A test
(tests/test_passive_benches.py) reads both constants from the kit's files, runs the bench on the
schematics at tt and holds each result within 1 % of this sum. It gives 400.80 fF and 2230.27 fF. A
wrong unit count or a factor of 2 in either term fails it.

rppd_string
-----------

The offset trim takes Vref from a string of equal rppd segments between VDD and ground. The registered
string has 75 segments of 1 um by 2.8 um, 789 ohm each and 59.2 kOhm in all at tt, close to the plan's
60 kOhm and 24 uW. Tap k sits at (45 + k) / 75 of the string, so the 16 taps span 0.600 to 0.800
of VDD in steps of 16 mV at 1.2 V. At ss the top tap leaves 1.08 V x 0.2 = 0.216 V for the ramp mirror,
above the 0.18 V that the plan asks for. The span moves with bottom and top alone, which the sizing
code can set from the characterised V_S&R.

=====  =========  ===================================================
port   direction  layer
=====  =========  ===================================================
TOP    inout      Metal2, at the top or bottom edge of the last stack
TAPk   output     Metal3, at the right edge
BOT    inout      Metal2, at the bottom edge of the first stack
VSS    ground     Metal1, bottom side of the ptap ring
=====  =========  ===================================================

=============  ===========================  =============
parameter      default                      range
=============  ===========================  =============
taps           16                           1 to 64
bottom         45 (segments below TAP0)     1 to 512
top            15 (segments above TAP15)    1 to 512
stack          15 (segments in a stack)     1 to 63, odd
width          1 um                         0.5 to 5 um
length         2.8 um                       0.5 to 50 um
=============  ===========================  =============

The segments lie along x in stacks of 15. Even stacks rise and odd stacks fall, and the segments of a
stack are joined on alternate sides, so with an odd count every stack enters on its left and leaves on its
right, and the stacks are joined at their shared end row. The taps must all lie in one stack, counting the
joints at its entry and exit. In the registered string the tapped stack is the middle one of five, and
TAP0 and TAP15 are the joints to its neighbours. Every stack has a dummy segment at each end, with both
heads tied to the ring, so the outer segments of every stack see the same neighbours as the inner ones.
Each tap rises through Via1 and Via2 and runs to the right edge on its own Metal3 line, over the stacks to
its right. The string ends leave on Metal2 through the nearest edge. The whole string sits in a ptap ring
drawn by guard_ring, and every segment's substrate terminal is VSS. The cell is 24.0 um by 34.0 um.

We draw every segment straight (b = 0), so the trap of a bent resistor's length does not arise.

The tap bench (benches/rppd_string_taps.sp) puts the corner's VDD on TOP with BOT and VSS at ground and
reports, for each tap, its ratio to v(TOP) less (45 + k) / 75, in ppm, and the tap with the largest error
magnitude. It prints only the errors, because signoff sim shortens a summary of more than 30 figures, and a
ratio is its ideal value plus its error.

=======  ==================  ===================  ============
corner   TAP0 error (ppm)    TAP15 error (ppm)    worst tap
=======  ==================  ===================  ============
tt       -0.42               -0.28                TAP0, 0.42
ss       -0.38               -0.25                TAP0, 0.38
ff       -0.45               -0.30                TAP0, 0.45
=======  ==================  ===================  ============

Without mismatch every tap is within 0.5 ppm of its ratio, which ranges from 0.6000 (TAP0) to 0.8000
(TAP15) in steps of 1/75, so the extracted wiring and the segment heads add no ratio error that matters.
signoff extracts this cell with capacitance only (parasitics = "c"), as it advises for a cell with no
MOS, so the Metal1 joints, a few squares and about 1 ohm each, carry no resistance here. Every segment
has one, against 789 ohm of its own.

With 40 mismatch samples at tt (``signoff sim signoff/pulse_adc.toml taps --corner tt --samples 40``),
the widest tap (``python3 -m gibladder widest``) is TAP1 with a sigma of 504 ppm, 0.60 mV at 1.2 V and
3.8 % of a tap step. The tap sigmas lie between 434 ppm (TAP15) and 504 ppm, and the worst error of a
sample ranges from 218 ppm to 1,328 ppm.

A test runs the same deck on the schematic with seeds 1 to 40 and compares the widest tap's sigma with
sigma_segment x sqrt(n (S - n) / S) / S, for n segments below the tap and S = 75, where sigma_segment is
the relative sigma of one segment over the same seeds from a second deck (0.97 %). It gets 575 ppm
against 550 ppm, a ratio of 1.04, and holds it between 0.6 and 1.4. Another holds every tap of the
schematic within 100 ppm of its count ratio, where one segment more or less below a tap is 13,333 ppm.
The kit's rppd mismatch draws its factors as gauss(1, 1, 1), with a mean of 1 rather than 0, and the
segment of the second deck averages 793.0 ohm over the 40 seeds against 789.4 ohm without mismatch. A
shift that is common to every segment moves no ratio.

Offset trim sizes
-----------------

Three more sizes serve offset_trim. Each passes drc, lvs, pex and lef on its own, and none is characterised
apart from the block.

===============  ===============================================================================
cell             size and use
===============  ===============================================================================
vref_string      rppd_string with 51 segments below TAP0 and 14 above TAP15, 80 in all, in stacks
                 of 17, so the taps span 0.6375 to 0.825 of the string; 24.0 um by 37.8 um
vref_switch      transmission_gate, NMOS 1 um and PMOS 2 um in two fingers, both 0.5 um long against
                 leakage, because it carries no current; 3.2 um wide
vref_decoupler   cmim_array of six 18.6 um by 8.6 um units in two rows, 1452.7 fF from the unit
                 formula above; 65.7 um by 22.2 um
===============  ===============================================================================


pulse_inverter and pulse_nand
-----------------------------

Two more sizes of the row template, used only in the pulse generators of reference_time_generator.
pulse_inverter is inverter_tap at a 0.13 um channel (1.73 um wide). pulse_nand is nand2 with 0.95 um series
NMOS and 0.55 um PMOS, both at 0.13 um (2.46 um wide). Two pulse_nand cells in parallel form each
generator's NAND. Their ports are those of inverter_tap and nand2. The strong series pull-down is what lets
the short REF[0] pulse reach the rail, and the weaker pull-up sets how far every pulse is stretched. Both
cells pass drc, lvs, pex and lef on their own, and their delays are not characterised apart from the block.


Latch bank sizes
----------------

Five more sizes of the row template serve the latch bank. Cells whose devices are smaller than the ladder
inverter's are padded above the PMOS to the 4.55 um row, so every cell of the bank abuts every other.

===============  ==========================  ==================  ============================================
cell             NMOS                        PMOS                use
===============  ==========================  ==================  ============================================
keeper_nand      0.3 um each, L 0.5 um       0.3 um each, L 0.5  hold loop on the latch's node X
latch_nand       0.4 um each, L 0.13 um      0.4 um each         the latch's output gate
dff_gate         0.5 um, L 0.13 um           0.5 um, L 0.13 um   the four transmission gates of the dff
bank_predriver   1.0 um in 2, L 0.13 um      2.0 um in 2         first stage of the PRE_B and CK drivers
bank_driver      4.0 um in 8, L 0.13 um      8.0 um in 8         PRE_B and CK, each into 16 cells
===============  ==========================  ==================  ============================================

The drivers are inverter_tap sizes, keeper_nand and latch_nand are nand2 sizes, and dff_gate is a
transmission_gate size. The keeper is long and narrow so that the series NMOS pair of the latch overcomes it
from either rail.

dynamic_nand
------------

The precharged NAND stage of nand_latch. While PRE_B is low, the PMOS holds Y at VDD. When PRE_B rises, Y
is released and discharges through the two NMOS in series only while A and B are both high. B drives the
NMOS next to Y and A the one next to VSS, as in nand2.

=====  =========  ==================================  ============================
port   direction  layer                               pin box (um)
=====  =========  ==================================  ============================
A      input      Metal1 (left of the NMOS)           0.12 1.65 0.38 2.15
B      input      Metal1 (right of the NMOS)          2.08 1.40 2.34 1.90
PRE_B  input      Metal1 (right, beside the PMOS)     2.08 3.27 2.34 3.57
Y      output     Metal1 (bar in the gap)             1.15 2.10 1.82 2.36
VDD    supply     Metal1 (top rail)                   0 3.825 2.46 4.225
VSS    ground     Metal1 (bottom rail)                0 0 2.46 0.40
=====  =========  ==================================  ============================

=============  ======================================  ====================
parameter      default                                 range
=============  ======================================  ====================
nmos_width     1.0 um (each of the series pair)        0.3 to 4 um
nmos_length    0.13 um                                 0.13 to 1 um
pmos_width     1.0 um (both fingers together)          0.6 to 4 um
pmos_length    0.13 um                                 0.13 to 1 um
=============  ======================================  ====================

The cell is 2.46 um by 4.55 um and holds no Metal2. The NMOS is one PCell of two fingers, A on the left
beside the VSS strip and B on the right beside the Y strip. The inner strip connects to nothing and is
lengthened toward the VSS rail below a width of 0.565 um, as in nand2. We fold the PMOS into two fingers
of 0.5 um, with Y on the middle strip and VDD on both outer ones. As one finger of 1 um above the 1.0 um
NMOS fingers, it would push the n-well tie up and make the cell 5.05 um high, off the ladder row.

PRE_B drives only the PMOS, so its poly must not meet the NMOS lines. The NMOS lines end in the gate bar
low in the gap, and the PMOS lines come down to a second bar 0.25 um above it, which runs to a contact right
of the Activ. B's contact is placed 0.25 um below its gate bar, so that its landing clears the PRE_B
landing above it. PRE_B is carried up on Metal1 beside the PMOS, and its pin is the top 0.30 um of that
run, 0.18 um below the n-tap's Activ and 0.255 um below the VDD rail. Y is a 0.26 um bar in the gap from the
PMOS drain to the right NMOS strip, 0.19 um under the PMOS source strips.

The cells that place dynamic_nand put a Via1 at the centre of each pin box, with a Metal2 pad of 0.29 um by
0.20 um, and run a 0.29 um Metal2 stub from it to a Metal3 track. Every pad keeps 0.21 um from the others.
B's stub can run straight down and PRE_B's straight up, and A's and Y's either way. Every signal pin is at
least 0.26 um in both directions, so none needs a landing added. The right margin is 0.57 um, like the
left one, because the pads on B and PRE_B then keep half the Metal2 space to the edge, and a cell to the
right has its own gate pad as close to its left edge.

Every finger must be 0.3 um or more, as in nand2, so pmos_width starts at 0.6 um and its half must lie on
the 5 nm grid. The lengths are free of each other, because the NMOS and PMOS poly lines do not meet. The
cell keeps the row height while nmos_width + pmos_width / 2 is 1.5 um or less, and grows taller above that.

At commit acbb851, ``signoff run signoff/pulse_adc.toml --only drc,lvs,pex,lef`` (signoff 1.6c) gives these
results for the cells of the latch bank.

============  ============  ===========================  ==================  ==============
cell          drc           lvs                          pex wiring          lef
============  ============  ===========================  ==================  ==============
dynamic_nand  no violation  3 devices and 6 ports match  1.799 fF            2.46 by 4.55
keeper_nand   no violation  4 devices and 5 ports match  1.619 fF            3.2 by 4.55
latch_nand    no violation  4 devices and 5 ports match  1.396 fF            2.46 by 4.55
nand_latch    no violation  13 devices, 6 ports match    8.595 fF            9.85 by 4.55
dff           no violation  20 devices, 5 ports match    21.88 fF            18.41 by 4.55
============  ============  ===========================  ==================  ==============

The extracted PMOS fingers appear as two devices of 0.5 um, which LVS matches to the ng = 2 device of the
schematic. No bench characterises the cell yet. tests/test_dynamic_nand.py checks the pin boxes of the built
GDS against the routing rule above and abuts the cell with inverter_tap and nand2 to check that rails and
n-well stay whole.

Composite cells
---------------

nand_latch and dff are rows of the cells above, wired by the row router of gibladder.rows. Each net runs on
one Metal3 track over the row, reached from every pin by a Via1, a vertical Metal2 stub and a Via2. A net
that must reach pins below and above the gate bars of a transmission gate runs on two tracks, joined by one
stub through the output bar of the inverter that drives it. The Metal2 bars of the transmission gates are
obstacles to the router, so a stub that would pass within the spacing of a bar takes another track. Ports
are Metal3 pieces on their tracks, and the track of each port is fixed where the latch bank's Metal4 lines
must reach it.

nand_latch
~~~~~~~~~~

The dynamic NAND latch of the paper's Fig. 5. PRE_B low charges X to VDD through the dynamic_nand's PMOS and
holds OUT high through latch_nand. With PRE_B high, X discharges only while IN and REF are both high. The
pulse_inverter on X (to Y) and keeper_nand back onto X form a loop, so a node left part way by an overlap near
the smallest one resolves to one rail instead of leaving OUT between them. PRE_B is the keeper's other input,
which opens the loop's pull-down while the latch is precharged. A plain inverter as keeper made the precharge
fight it, and on the extracted bank the precharge pulse then ended before the loop had flipped, so a latch
that had discharged stayed low.

=====  =========  ==================================
port   direction  layer and track
=====  =========  ==================================
IN     input      Metal3, y = 1.12 um
REF    input      Metal3, beside the dynamic_nand
PRE_B  input      Metal3, y = 4.06 um
OUT    output     Metal3, y = 3.64 um
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  ==================================

The row is dynamic_nand, pulse_inverter, keeper_nand and latch_nand, 9.85 um by 4.55 um.

dff
~~~

A static master-slave flip-flop on transmission gates, capturing D at the rising edge of CLK. Two
pulse_inverter stages make the local clocks CKB and CK. The master gate passes D while CLK is low, and the
slave gate passes the master while CLK is high. Each latch holds through an inverter_tap and a second gate.

=====  =========  ==================================
port   direction  layer and track
=====  =========  ==================================
D      input      Metal3, y = 4.06 um
CLK    input      Metal3, y = 2.80 um
Q      output     Metal3
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  ==================================

The row is two pulse_inverter clock stages, then gate, inverter, inverter and gate for the master and the
same for the slave, 18.41 um by 4.55 um. It fits the 19.42 um slot of the ladder.


device_pair and split_inverter
------------------------------

Two cells on the row template for the comparator's threshold latch, each an NMOS and a PMOS of two fingers
in one column with their sources on the rails and their own gates. GN is carried down beside the NMOS and
GP up beside the PMOS, so both take their Via1 clear of the gap.

device_pair keeps the two drains apart. Each drain strip reaches into the gap to its own Via1 and a Metal2
bar: DN at the lower band, out to the left, and DP at the upper band, ending short of the GP pad. The two
vias sit one above the other, so the strips must be at least 0.35 um apart, and with equal fingers only a
difference in length sets them apart. The lengths must therefore differ by at least 0.35 um.
split_inverter joins both drains on one Metal1 output bar across the gap, like inverter_tap.

=====  =========  ============================================
port   direction  layer
=====  =========  ============================================
GN     input      Metal1, carried down beside the NMOS
GP     input      Metal1, carried up beside the PMOS
DN     inout      Metal2, lower gap band (device_pair)
DP     inout      Metal2, upper gap band (device_pair)
OUT    output     Metal1, output bar in the gap (split_inverter)
VDD    supply     Metal1 (top rail)
VSS    ground     Metal1 (bottom rail)
=====  =========  ============================================

===========  ====================================  ==============
parameter    default                               range
===========  ====================================  ==============
nmos_width   1 um, both fingers together           0.6 to 4 um
nmos_length  0.13 um                               0.13 to 2 um
pmos_width   1 um                                  0.6 to 4 um
pmos_length  0.5 um (split_inverter: 0.13 um)      0.13 to 2 um
===========  ====================================  ==============

================  ==================  ==================  =================================================
cell              NMOS                PMOS                use
================  ==================  ==================  =================================================
threshold_stage   1 um / 0.5 um       2 um / 0.13 um      split_inverter; the sink on the bias gate (twice a
                                                          bias device's W/L) and the PMOS on X
reset_pair        0.6 um / 0.13 um    0.6 um / 0.5 um     device_pair; the NMOS clears Y on RST, the PMOS
                                                          precharges X on RST_B
================  ==================  ==================  =================================================

The row router (gibladder.rows) now names a placed cell's Metal2 by the pin that it lies under, for every
pin of the cell, so that a cell with two pins on one net does not count the Metal2 under the second pin as
an obstacle. Every earlier cell's layout is unchanged by it (XOR against commit
37f0d5c).
