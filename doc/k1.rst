K1 comparator
=============

K1 turns the pulse on a differentiator node into a logic pulse whose width follows the slope of the
bus edge. It compares its input with voff (1.6 V) and trips at a designed threshold of 50 mV, so
each measurement path carries its own threshold and no reference string is shared between paths. The
circuit follows figure 6.14 of Adaptive matching of the slew rates in the CAN bus (section 6.3): a
resistive-load sg13_hv_nmos input pair with a cascode tail, a folded-cascode second stage and a
push-pull output. Every current is a copy of the 10 uA sunk into ibias.

Circuit
-------

The first stage is the pair XM1 (inp) and XM2 (inn) with the rppd loads XR1 and XR2 (59.5 kOhm) and
the cascode tail XM3 and XM4 (20 uA). The threshold is made by XMOS, which sinks a copy of the
reference (about 3.9 uA at the trip point) from one load through the steering switches XMS1 and
XMS2. With flip low the current is taken from the load of XM2, so the pair must unbalance by that
current before the loads are equal, and K1 trips at V(inp) - V(inn) = T + O, where T is the
designed threshold and O the offset. With flip high the current moves to the load of XM1 and K1
trips at -T + O. flip is a test input and is tied low in the detector.

The second stage is an nmos pair XM5 and XM6 with a 10 uA tail (XM7, XM8), driven by the
first-stage outputs, with pmos sources XM9 and XM10 of 15 uA each, pmos cascodes XM11 and XM12, and
a cascoded nmos mirror XM13 to XM16 that folds the two branches into the single-ended node o2. Each
folded source carries the whole tail current and half of it again, so the branch that the pair
steers away from keeps about 5 uA and no node of the stage floats, whatever the input (section
Convergence at ss_cold). The cascodes XM11, XM12, XM15 and XM16 are twice as wide as their bias
replicas XMPC and XMBC, so the sources and the mirror keep the drain voltage that they had with the
earlier 10 uA sources. The cascoded mirror keeps the drain voltages of XM13 and XM14 equal, so the
second stage adds no systematic offset. Two inverters buffer o2 to out.

The bias cell is a self-biased cascode. The reference flows through XRC (25 kOhm) into XMBC and
XMBB, so the cascode gates sit at ibias and the mirror gates at vbn, 0.25 V lower. Every cascoded
nmos sink then has the drain voltage of XMBB, about 0.3 V, and copies the reference at the same
drain voltage as its replica. At tt, ss_hot and ff_cold that voltage lies 17 to 101 mV below the
saturation voltage that the PSP model reports for XMBB, XM4 and XM8 (operating point at the trip
point, with the decks of tests/test_k1_operating_point.py), which costs output resistance but not
accuracy. XMNP1 and XMNP2 pull the same current through the pmos pair XMPB and XMPC with XRP, which
sets vbp and vcp for the folded stage.

XMCD is an sg13_hv_nmos of 100 um2 (about 0.41 pF at tt) from ibias to vss. It holds ibias still
against the tail node t1 and the output node o2, which both couple into it (section Response to
pulse polarity). The cascode gates, and through XMBC and XMNP2 every current of K1, then see a
fifth of the excursion that they saw without it. Every device whose gate can see the full supply
(the flip switches and inverter, the output inverters and the power-down devices) has the gate
length at which the SG13G2 Process Specification (sections 2.4 and 2.5) rates the HV MOS for 3.3 V,
0.6 um for nmos and 0.5 um for pmos. The analog devices are 1 um long or longer.

pd asserted pulls vbn and ibias to vss and vbp and vcp to vdd, so every current stops, and holds o2
low, so out is low. XMCD must be charged by the 10 uA of the reference when pd is released, which
takes about 50 ns at tt before K1 is biased. The reference that feeds ibias must be switched off by the same pd, because the
pin is held at vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp
     - analog in
     - positive input, 1.6 V common mode
   * - inn
     - analog in
     - negative input
   * - flip
     - digital in
     - moves the threshold current to the other load, low in operation
   * - out
     - digital out
     - high when V(inp) - V(inn) exceeds the threshold (flip low)
   * - ibias
     - analog in
     - 10 uA sunk into the cell, held at vss under pd
   * - pd
     - digital in
     - power-down, asserted high
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

Sizes
-----

The sizes are kept in design/sizes.toml, and netlist/k1.spice is generated from them by
``make netlist``. The main devices are listed here.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Role
   * - XM1, XM2
     - nmos
     - 2 x 10 / 4
     - input pair, ABBA with dummies
   * - XM3, XM4
     - nmos
     - 4 / 1, 4 / 2
     - first-stage tail, 20 uA
   * - XR1, XR2
     - rppd
     - 0.5 / 58, one bend
     - first-stage loads
   * - XMOS
     - nmos
     - 0.56 / 2
     - threshold current
   * - XM5, XM6
     - nmos
     - 2 x 6 / 2
     - second-stage pair
   * - XM9, XM10
     - pmos
     - 2 x 6 / 4
     - folded sources, 15 uA
   * - XM11, XM12
     - pmos
     - 8 / 1
     - folded cascodes
   * - XM13, XM14
     - nmos
     - 5 / 5
     - folded mirror
   * - XM15, XM16
     - nmos
     - 4 / 1
     - mirror cascodes
   * - XMCD
     - nmos
     - 2 x 2 fingers of 5 / 5
     - decoupling of ibias
   * - XMS1, XMS2, XMFN
     - nmos
     - 1 / 0.6, 0.6 / 0.6
     - flip switches and inverter
   * - XMO1N, XMO1P
     - nmos, pmos
     - 0.8 / 0.6, 1.2 / 0.5
     - first output inverter
   * - XMO2N, XMO2P
     - nmos, pmos
     - 2.7 / 0.6, 4.4 / 0.5
     - second output inverter

Current
-------

K1 draws its current from vdd in four branches: the 10 uA reference through XMBC and XMBB, the
10 uA of the pmos bias branch, the first stage with its 19.7 uA tail and the 3.9 uA threshold
current through the loads, and the two folded sources of 15.2 uA each (operating point of the
schematic at the trip point at tt). The sum is 74.0 uA, reference included. The offset bench prints
the same figure as supply_ua at the point of its first sweep where both inputs sit at voff (row
k1_current). The folded sources add 10 uA to the 64 uA of the first K1, so the current budget of the
plan (two K1 at 64 uA, 255 uA in all) grows to 275 uA against the limit of 400 uA.

Layout
------

The layout is drawn by layout/k1.py from the kit's SG13_dev PCells (nmosHV, pmosHV, rppd, ptap1,
ntap1), with every size read from design/sizes.toml and every net from netlist/k1.spice. The cell is
62.15 um x 60.46 um (3,757.6 um2), as make layout prints it, against 93.26 um x 100.83 um (9,403
um2) before the K1 revision and the 4,000 um2 that each K1 must reach before the detector is laid
out. Two K1 and the plan's area budget for the rest of the detector (19,000 um2 without the two K1)
sum to 26,515.2 um2 against the 30,000 um2 limit of the area row, which the detector layout will
measure.
The rows, the channel router and the PCell, tap, ring and resistor helpers are in layout/common.py,
which the later cells share. layout/k1.py holds K1's floorplan, its pair cell and its net order.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Devices
   * - input
     - k1_pair in its ring, the tail XM3 and XM4, the second-stage pair and tail XM5 to XM8
   * - folded
     - the pmos devices in one n-well with its ntap1 column, then the mirror XM13 to XM16
   * - bias
     - the ptap1 column XLEFT, XMCD, the ptap1 column XUPPER, the bias cell, XMOS, the flip
       switches, the power-down devices and the output nmos
   * - loads
     - XR1 and XR2, lying along the row
   * - references
     - XRC and XRP

The pair is a row of six 10 um x 4 um units, D A B B A D, where A is XM1, B is XM2 and D the
dummies, whose terminals are all tied to vss. The right half is the mirror image of the left, so x1
and x2 meet the same neighbours inside the pair. A closed ring of four ptap1 PCells surrounds the
pair, and layout/checks/guard_ring.py proves that the ring's diffusion encloses every gate of
k1_pair. A channel runs above each row, with Metal3 tracks along it, Metal2 straps from the row below
and Metal4 straps from the row above. Metal5 risers join the tracks of a net that uses more than one
channel. The router places the tracks in a fixed net order and enforces three rules, and the build
stops when one cannot be kept:

- t1 uses only the channel above the input row, and ibias never enters that channel, so the two
  never run side by side or cross. XM3's gate leaves downwards and its drain upwards.
- A moving net (x1, x2, f1, f2, o2, o3, out, t1, inp, inn) never lies on the track next to a bias
  net (ibias, vbn, vbp, vcp), nor x1 next to x2, f1 next to f2 or inp next to inn.
- o2, the high-impedance output of the folded stage, keeps a track away from o3, out, x1, x2, f1, f2
  and m1, and o3 and out keep a track away from x1 and x2.

The first layout coupled 7.26 fF of wiring between t1 and ibias, and the extracted netlist of this
layout has 0.14 fF between them (signoff's extraction, ``signoff run signoff/detector.toml --only
drc,lvs,pex``, run on this layout when XLEFT was added; 365.3 fF of wiring in all). The third rule
came from the first draw of this layout, in which o2 and o3 ran on adjacent tracks and risers and
coupled 14.5 fF. That capacitance bridges the first output inverter, and the extracted delay rose
from 26.7 ns to 35.8 ns at tt (a sign-off run by hand on that draw). With the rule it is 2.8 fF in
the same extraction, and the delay is below that of the earlier layout (section Delay). x1 carries
more wiring than x2 (35.9 fF against 28.4 fF, of which 18.5 fF and 5.9 fF to vss, same extraction),
because its track runs the whole width of the channel. Both K1 cells are drawn alike, and the
wiring does not depend on the polarity of the pulse.

The schematic carries the substrate and the n-well as nets of their own, sub and nwell, tied to vss
and vdd through ptap1 and ntap1 devices whose w and l match the drawn taps. The kit's KLayout LVS
(make lvs-kit) compares them as devices. signoff's own LVS treats them as wires. The ring counts as
one ptap1 in the kit's LVS, so its entry in design/sizes.toml is the rectangle with the ring's area
and perimeter. layout/lvs_kit.sh feeds the kit a converted copy of the schematic, because the kit's
reader builds devices only from M and R cards, and because the kit's deck reads a bent rppd w longer
than the PCell's l.

Every part of every N+Activ outside the n-well lies within 20 um of a substrate tie, as latch-up
rule LU.b of the SG13G2 Layout Rules (section 7.2) asks. The kit's KLayout deck flags an N+Activ
shape only when no part of it comes within 20 um of a tie, so signoff's DRC passes a shape of
which one end is near a tie and the other far. layout/checks/latchup.py (make latchup, run in CI)
measures every part, to within 0.036 um, and fails above 20 um. The 100 um2 of XMCD are two units
of 11.06 um x 5 um, 22.47 um in all, so one tie column at one end leaves the other end 22.8 um away.
The ptap1 columns XLEFT and XUPPER stand at the two ends of XMCD, and the farthest N+Activ point of
K1 is 15.88 um from a tie, at the right end of XM6, the last device of the input row (make latchup
on this layout). The fault bias_tap_moved moves XLEFT beside XUPPER, and make latchup reports
22.82 um at the left end of XMCD.

Response to pulse polarity
--------------------------

A positive pulse always reaches inp and turns XM1 on, and a negative pulse always reaches inn and
turns XM2 off (doc/frontend.rst, Input selector). The swap exchanges the two K1 cells, not the
polarities, so a difference between the two responses is not cancelled and appears in the pulse
bench as a CANH minus CANL width difference through one path. Three mechanisms set it. ``make
polarity-study`` separates them with benches/k1_polarity.sp, in which each polarity drives a K1 of
its own through an ideal 16 kOhm and 1 pF differentiator to an ideal 1.6 V, once with the filter
node on the K1 input (loaded) and once through an ideal buffer (buffered), and with two variants of
the pulse bench, one with K1's bias consumers held ideally (benches/study/ideal_bias.py) and one
with an ideal voff (benches/study/reference_ideal.spice). Its settings agree within 0.005 ns with a
run at reltol 1e-5 and 0.1 ns steps at tt and ff_hot. All figures of this section are positive
minus negative pulse, in ns, for 10 and 50 ns edges, on the schematic, from that study in the K1
revision unless named otherwise.

The first mechanism is the tail's excursion into the bias. t1 follows inp on a positive pulse and
rises by 475 mV at 10 ns edges, while a negative pulse lowers it by 91 mV (k1_polarity, tt). t1
couples into ibias through XM3's gate-drain capacitance and, in the first layout, through 7.26 fF
of wiring, and o2 couples into it through XM16 on every output edge. ibias is the gate of the tail
cascode XM3, of the cascodes XM7, XM15 and XM16, of XMBC, which sets vbn for XM4, XMOS and XM8, and
of XMNP2, which sets vbp and vcp for the folded sources, so its excursion moves every current of K1
just when K1 decides. Without XMCD ibias rose by 72.5 mV on a positive pulse and by 65.6 mV on a
negative one at tt (k1_polarity run on the K1 of commit 5edd839). This was the largest term on the
extracted first layout (0.26 ns at 10 ns edges and tt) and about half of the difference at ff_hot on
the schematic (0.28 ns on the K1 of commit 5edd839, 0.12 ns on the revised K1 with the bias held
ideally). With XMCD the excursion is 19.8 and 18.5 mV, and the layout keeps t1 0.14 fF from
ibias. The pulse bench with the bias held
ideally gives -0.14 and -0.15 ns at tt, -0.32 and -0.33 ns at ss_cold and +0.12 and +0.15 ns at
ff_hot, against -0.11 and -0.09, -0.28 and -0.27, and +0.15 and +0.20 ns with XMCD, so XMCD takes
out most of this term. It costs no current and 100 um2 of gate in the bias row.

The second mechanism is the input charge. With t1 following inp, XM1's gate-source capacitance is
bootstrapped on a positive pulse, while XM2 gives up its channel charge as it turns off on a
negative one. For steps of 0.3 V, inp takes 139 to 148 fF and inn 177 to 191 fF over the five
corners (dc steps by hand during the revision), so the negative pulse sees the heavier filter
node. Loaded, K1 gives -1.09 and -0.97 ns at tt, -1.17 and -1.08 ns at ss_cold, -0.78 and -0.57 ns
at ss_hot, -1.32 and -1.26 ns at ff_cold and -0.92 and -0.73 ns at ff_hot. In the front end most of
this is offset by the shared voff node. The charge that the input devices keep from the two filter
nodes differs between the two polarities, and the difference returns through the rppd into voff,
whose excursion shifts both K1 with opposite sign. With an ideal voff the pulse bench gives -0.97
and -0.92 ns at tt, -1.22 and -1.22 ns at ss_cold and -0.75 and -0.51 ns at ff_hot, against -0.28
to +0.20 ns with the reference cell. The offset depends on the impedance of voff and on the
input charge, which change with the corner in different ways, and this is what is left in the
table of doc/frontend.rst.

The third mechanism is K1's own response. Buffered, the positive pulse comes out wider by 0.04 to
0.14 ns over the five corners (0.05 to 0.21 ns on the K1 of commit 5edd839), mostly because the
capacitance of t1 is charged through XM1 on a positive pulse only.

With the revision the width difference on the extracted K1 is 0.01 to 0.35 ns and the lead
difference at 50 ns edges 0.02 to 0.135 ns over the corners (doc/frontend.rst), against 0.04 to
0.53 ns and 0.03 to 0.24 ns before on the same bench. The 0.08 ns of the error budget holds at every
edge only at ss_hot, and these rows stay listed misses. Other changes were tried on the schematic
and not kept (runs by hand of a four-slot pulse deck at ss_cold, tt and ff_hot, 10 and 50 ns edges). A
capacitor from inp to x1 raised the difference to 0.19 to 1.3 ns (0.05 and 0.1 pF). The pair at 20
/ 2 um or 5 / 8 um, the tail and threshold currents 1.5 times larger, XM3 at 1 or 8 um, loads half
as long and a second-stage tail twice as large each left 0.37 to 1.4 ns between ss_cold and ff_hot,
against 0.43 ns for the revised K1. Twice the tail and threshold current turned the sign at ss_cold
but put every corner at 0.12 to 0.70 ns. An input charge that does not depend on the polarity,
for example a complementary dummy pair on the inputs, or a voff whose impedance does not change
with the corner, would take the second mechanism out, and neither is part of this revision.

Offset
------

The offset is predicted from the kit's mismatch coefficients (sg13g2_moshv_mismatch.lib): a
threshold coefficient of 7 mV um and a mobility coefficient of 0.5% um for sg13_hv_nmos, and
4.5 mV um and 0.4% um for sg13_hv_pmos. The pair difference has sigma sqrt(2) A / sqrt(W L). The
small-signal values are those of the operating point at the trip point at tt (flip low), where
gm is 94.8 uS for XM1 and 74.0 uS for XM2, so the pair gm is 84.4 uS at a mean current of 9.9 uA.
The load mismatch comes from a second simulation of two rppd loads with the kit's mismatch model
(200 draws, sigma of the difference 0.39%).

.. list-table::
   :header-rows: 1

   * - Source
     - Calculation
     - Sigma at the input
   * - pair threshold
     - 1.414 x 7 mV / sqrt(10 x 4 x 2)
     - 1.107 mV
   * - pair mobility
     - 0.117 V (I/gm) x 1.414 x 0.5% / sqrt(80)
     - 0.092 mV
   * - loads
     - 0.117 V x 0.39%
     - 0.456 mV
   * - second stage
     - 2.54 mV at its input (below) / A1 of 5.02
     - 0.505 mV
   * - total
     - root sum of squares
     - 1.30 mV

The first-stage gain A1 is the pair gm times the load, 84.4 uS x 59.5 kOhm = 5.02. At the input of
the second stage, where gm5 is 61.9 uS, the contributions are (operating point of the schematic at
the trip point at tt, with the 15 uA folded sources):

.. list-table::
   :header-rows: 1

   * - Devices
     - Calculation
     - Sigma at the second-stage input
   * - XM5, XM6
     - 1.414 x 7 mV / sqrt(12 x 2)
     - 2.02 mV
   * - XM9, XM10
     - 1.414 x 4.5 mV / sqrt(12 x 4) x gm9/gm5 (46.3 / 61.9 uS)
     - 0.69 mV
   * - XM13, XM14
     - 1.414 x 7 mV / sqrt(5 x 5) x gm13/gm5 (42.8 / 61.9 uS)
     - 1.37 mV

The cascodes, the switches and the threshold current add nothing to the offset, because the offset
figure is the mean over both flip states, in which the same XMOS current flows.

``python -m sizer predict`` makes the same calculation from the gm/ID tables at each corner
(doc/sizer.rst), where the current-factor term of the pair also holds the kit's 3 nm width and
length draws. Its load term takes the load current (tail + threshold current) / 2 over the pair's
effective gm, 2 g1 g2 / (g1 + g2), as the sensitivity of the trip point to a load change in a
second simulation does (doc/sizer.rst), and A1 goes with the effective gm. It gives 1.343 mV at tt
and 1.31 to 1.41 mV over the four corners (1.304 mV and 1.27 to 1.36 mV with the earlier load term,
which took half the tail current over the mean gm).

The predicted 1.34 mV meets the design target of 1.5 mV, which leaves room for a 30-sample sigma
that reads up to 1.28 times low against the limit of 2.0 mV. The second stage was enlarged to reach
it. With XM5 and XM6 at 6 / 2, XM9 and XM10 at 4 / 2 and XM13 and XM14 at 4 / 4 the same calculation
gave 1.40 mV, a 100-sample schematic run at tt read 1.50 mV, and the extracted layout read 1.67 to
1.81 mV over the four corners with mean +- 3 sigma reaching 5.89 mV against the limit of 6.0 mV (CI
run of commit 22609c2). With the 10 uA folded sources of commit c3de18d the 100-sample schematic run
at tt read 1.34 mV. With the sizes of commit 3379ea5 it read 1.37 mV (``signoff sim signoff/detector.toml
offset --schematic --corner tt --samples 100``, run on that commit), 5% above the prediction.

Threshold
---------

At the trip point the threshold current is the difference of the pair currents, 11.84 - 7.90 =
3.94 uA at tt, and the threshold is that current over the pair gm, 3.94 uA / 84.4 uS = 46.7 mV.
The mirror ratio of XMOS to XMBB is 0.28, and the current is higher than 2.8 uA because the drain of
XMOS sits near 2 V against 0.3 V for XMBB.

Both the threshold current and the tail current are copies of the reference, and the input pair runs
in moderate inversion (Vgs - Vth of 0.23 V at tt), where the threshold depends only weakly on
temperature.

Offset bench
------------

benches/offset.sp finds the four trip points of a sample in three dc sweeps. Each sweep steps one
source, s, and behavioural sources turn s into the bench inputs, so that one sweep visits up to four
windows in turn. Segment 0 drives inn and segment 1 drives inp with flip low, segment 2 drives inp
and segment 3 drives inn with flip high. Every point but the first of a sweep starts from the
solution of the point before it.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Windows
     - Half width
     - Step
     - Points a window
   * - 1
     - inp, flip low and high
     - 0.4 V about voff
     - 10 mV
     - 81
   * - 2
     - all four
     - 15 mV
     - 0.5 mV
     - 61
   * - 3
     - all four
     - 0.64 mV
     - 20 uV
     - 65

The inn windows of the second sweep are centred on the mirror of the inp trip point about voff,
which is where the inn trip point lies to within twice polarity_mv (polarity_mv is 0.02 to 0.08 mV
in size at the nominal corners in the CI run of commit 3379ea5, and 0.015 mV under the fault
k1_half_width in the fault run below). The coarse point found lies within half a step of the trip
point, so the window reaches at least 10 mV past the mirror, and 15 mV for a trip point midway
between two coarse points. Each window of the third sweep reaches 1.28 steps of the second sweep
either side of the point found there. The trip point is the input at which out crosses vdd/2,
interpolated between the two points on either side of it, as before.

The bench leaves out every figure when a sweep stops early (ngspice gives up on a point) or when an
edge of out lies outside its window. out is low at the start of every inp window and high at the
start of every inn window, so the edges come in a fixed order, and an edge in the wrong segment
means that a window missed its trip point. The first point of each sweep is taken twice, because
ngspice's meas finds no edge between the first two points of a sweep. supply_ua is read at the point
of the first sweep where both inputs sit at voff with flip low, the operating point of the earlier
bench.

The bench is tested against the behavioural stand-in tests/cases/offset/k1_standin.spice: trip
points at 300 mV and at 395 mV either side are found and at 405 mV are not, an inn trip point 14.3
mV from the mirror of a trip point at 55 mV is found and one 15.3 mV away is not, a 1 uV wide
transition is located to within half of the 20 uV step, and a sweep that fails at inp = 1.75 V, past
the trip point, leaves no figure. On the same circuit the earlier bench and this one agree to 0.01
mV in vos_mv and threshold_mv at the nominal corners tt, ss_hot, ff_cold and ss_cold, schematic and
extracted (the nominal run.sp of each corner, run with either bench on the K1 of commit 3379ea5).

Most of the time of a run goes into restarts, not into sweep points. Whenever out or flipb changes
state between two points, or a point lands within a few uV of a trip point, the plain Newton step
from the last point fails, and ngspice solves that point again from scratch by gmin stepping, which
takes 300 to 500 iterations for K1 against 2 to 3 for an ordinary point. A run needs at least three
such restarts for the sweeps and three for the flip changes. The bench goes straight to gmin
stepping (noopiter), because the plain first attempt never converges for this circuit. The CPU time
of one run was measured with the run.sp files that signoff sim leaves in its run folders, each run
five times, the configurations interleaved, in one session on this project's 8-core machine:

.. list-table::
   :header-rows: 1

   * - Netlist and corner
     - Before: bench and K1 of commit c3de18d
     - Earlier bench, K1 of commit 3379ea5
     - After: bench and K1 of commit 3379ea5
   * - extracted, tt
     - 6.43 s (11,258 iterations)
     - 5.81 s (10,453)
     - 3.56 s (5,860)
   * - extracted, ss_cold
     - 9.35 s (15,858)
     - 6.60 s (11,638)
     - 4.10 s (6,175)
   * - schematic, tt
     - 6.00 s (12,894)
     - 4.93 s (12,152)
     - 3.43 s (6,769)
   * - schematic, ss_cold
     - 6.60 s (17,095)
     - 6.52 s (14,010)
     - 4.11 s (9,058)

The figures are the medians of user and system time, nominal sample. The time of one deck varied by
up to half between its repeats, so the iteration counts are the steadier comparison. A run now takes
44% to 62% of the time and 39% to 53% of the iterations that it took before, but not the 2
CPU-seconds that the plan allows. Three arrangements were tried on eight extracted samples at tt, on
a K1 that already had the 15 uA sources but the narrow cascodes: four levels of windows with all
four windows in every sweep (5,216 iterations a run), three levels with all four windows in every
sweep (5,487), and the present three levels with the coarse sweep on the inp windows alone (4,783).
On the K1 of commit 3379ea5, gmin steps of 3 in place of 10 (option gminfactor) took the present bench from
5,868 to 5,140 iterations a run (nine samples each at tt and ss_cold, extracted) with the same
figures, but in the seed runs below sample 14 of seed 101 at ff_cold (schematic) then gave no value:
at a point of the last sweep near its trip point, gmin stepping, source stepping and the transient
fallback all failed, and ngspice named ibias. With the default steps the same sample gives its
figures, so the failure was numerical, and the bench keeps the default. Each level of windows costs
a restart for its first point and one for its flip change, and each level fewer needs many more
points, so the restarts set a floor near 5,000 iterations. At the 0.55 ms that an iteration of the
extracted K1 takes, and the 0.35 s that reading the models takes, that is about 3 CPU-seconds on
this machine. In the CI run of commit 3379ea5, scripts/group_cpu.py put 326.5 CPU-seconds between
the drc and spec lines of the sign-off output, where signoff ran 124 offset runs and 4 delay runs on
8 cores, about 2.6 a run. The whole sign-off run took 945 CPU-seconds, against 1,888 in the CI run
of commit c3de18d.

Convergence at ss_cold
----------------------

With the sizes of commit c3de18d, the schematic offset run at ss_cold with the sign-off seed gave no
value in 3 of 30 samples. The dc sweeps of samples 3 and 22 stopped at vinn = 1.512 V and that of
sample 25 at vinp = 1.692 V, after gmin stepping, source stepping and the transient fallback had all
failed, with ngspice naming node ibias, and sample 14 converged only through the transient fallback.

The cause is in the circuit. At the failing point of sample 3 (flip low, inp at voff, vinn at 1.512
V, operating point solved from a fresh start) the pair drives the first-stage outputs 0.19 V apart,
so XM5 takes the whole second-stage tail. At vinn = 1.510 V, the last point that the sweep had
solved, the folded source XM9 supplied 9.705 uA against 10.066 uA in the tail transistor XM7, so the
cascode XM11 carried no current (7e-30 A) and the mirror node m1 sat at 0.149 V. m1, m1b and f1 were
held by leakage alone, and f1 moved by 0.17 V between vinn = 1.500 and 1.510 V. ibias, the node that
ngspice named, is the gate of the mirror's cascodes XM15 and XM16. The folded sources had been sized
for the same 10 uA as the tail. In that steered state the starved branch carried 0 uA at ss_cold and
ff_cold without any mismatch, 0.15 uA at tt and 0.42 uA at ss_hot.

The folded sources XM9 and XM10 now carry 15 uA, and the cascodes are twice as wide, so the starved
branch keeps 4.8 to 5.4 uA at the four K1 corners, and the sources and the mirror keep the drain
voltage that they had before. tests/test_k1_operating_point.py holds both: the starved branch
carries at least 30% of the tail current with the pair steered either way, and XM9, XM10, XM13 and
XM14 are within 20 mV of saturation at the trip point. The first test fails at every corner with the
sizes of commit c3de18d, and the second with 15 uA sources on the cascodes of that commit, where XM9
sits 65 mV below saturation at tt (same decks). ``make op-check`` runs these tests, and the fault
folded_source_starved of the sign-off run puts XM9 and XM10 back at 8 / 4, where the first of them
must fail.

The earlier bench on the K1 of commit 3379ea5 gave a value in 30 of 30 samples at ss_cold with the sign-off
seed, and none of its runs reaches the transient fallback (``signoff sim signoff/detector.toml
offset --schematic --corner ss_cold --samples 30`` with benches/offset.sp of commit c3de18d), so
the failure came from the circuit and not from the bench. The offset bench of commit 3379ea5, which is
the present one, also gave 30 of 30 on
the K1 of commit c3de18d, because its points miss the ones that failed, which is why the operating
point test and not the sample count guards the fix. tests/test_offset_convergence.py runs the
present bench on the schematic at ss_cold with the sign-off seed and requires a value from every
sample and no fallback note, and .ci/run fails when the sign-off output has that note.

Measured figures
----------------

The figures below are those of ``signoff run signoff/detector.toml`` on the extracted revised K1,
with 30 samples at each corner, in the CI run of commit ac39153 (fresh clone, empty HOME). vos_mv is the mean of V(inp) - V(inn) at the four trip points
(two polarities, two flip states) and threshold_mv is half the difference between the flip states.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Mean +- 3 sigma (mV)
     - Threshold (mV)
     - Current (uA)
   * - tt
     - 1.25
     - -3.53 to 3.99
     - 46.7
     - 73.9
   * - ss_hot
     - 1.32
     - -3.70 to 4.24
     - 50.3
     - 73.8
   * - ff_cold
     - 1.23
     - -3.49 to 3.91
     - 51.3
     - 74.4
   * - ss_cold
     - 1.23
     - -3.47 to 3.88
     - 52.3
     - 74.0

The limits are 2.0 mV of sigma and -6.0 to 6.0 mV for mean +- 3 sigma, and 45 to 55 mV for the
threshold (a stretch row). The K1 of commit 5edd839 read 1.31 to 1.36 mV of sigma, -4.06 to 4.07 mV
for mean +- 3 sigma and 46.8 to 52.4 mV of threshold (CI run of commit 3379ea5, same sizes of the
analog devices). The draws of a sample follow the device order of the extracted netlist, which the
new layout changed, so the two sets are not the same samples. The predicted sigma of 1.30 mV lies
within the spread of a 30-sample sigma of both. The threshold moves by 2.0 mV between -40 and 125 C
at ss and 3.0 V. The current matches the hand sum of 74.0 uA within 1%, because XMCD carries none.

With XM1 at half width (the fault k1_half_width) a schematic run at tt read vos_mv of 92.0 to 97.8
mV over 30 samples and 94.4 mV at the nominal point (``signoff sim signoff/detector.toml offset
--schematic --corner tt --samples 30`` on the patched netlist of commit 3379ea5), and the fault
run of sign-off fails k1_offset_3sigma as it must.

Seeds
-----

Two further seeds were run at the four K1 corners on both netlists, 30 samples and the nominal run
each (``signoff sim signoff/detector.toml offset [--schematic] --corner C --samples 30 --seed S``,
run on the K1 and bench of commit 3379ea5). Every one of the 496 runs gave a value, and none
printed the transient fallback note. The offset sigma of each set of 30 samples is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, seed 101
     - Schematic, seed 202
     - Extracted, seed 101
     - Extracted, seed 202
   * - tt
     - 1.21 mV
     - 1.63 mV
     - 1.22 mV
     - 1.53 mV
   * - ss_hot
     - 1.28 mV
     - 1.72 mV
     - 1.25 mV
     - 1.60 mV
   * - ff_cold
     - 1.19 mV
     - 1.61 mV
     - 1.21 mV
     - 1.51 mV
   * - ss_cold
     - 1.18 mV
     - 1.59 mV
     - 1.21 mV
     - 1.50 mV

Seed 202 reads up to 1.72 mV of sigma and a mean +- 3 sigma of -4.92 to 5.42 mV (schematic,
ss_hot), within the limits of 2.0 mV and 6.0 mV. The spread between seeds is that of a 30-sample
sigma, about +-25% at 95% confidence, around the prediction of 1.30 mV.

Delay
-----

The delay bench (benches/delay.sp) finds the trip point with flip low, then steps inp from 20 mV
below to 20 mV above it and back, with 50 fF on out. The extracted revised K1 takes 25.7 ns for the
rising output and 28.3 ns for the falling output at tt, and 23.6 to 32.6 ns over the four corners
(rows k1_delay_rise and k1_delay_fall of the CI run of commit ac39153), against 26.7 ns, 29.1 ns
and 24.1 to 33.2 ns for the K1 of commit 5edd839. The schematic gives 17.8 ns and 19.8 ns at tt
(``signoff sim signoff/detector.toml delay --schematic --corner tt``, run on commit ac39153), against
18.1 ns and 20.1 ns before. The first output inverter was made smaller (0.8 / 0.6 and 1.2 / 0.5)
when its devices were lengthened to the rated 0.6 and 0.5 um, so that it loads o2 no more than the
0.45 um inverter did, because the delay is set by the second stage, whose folded branches carry
10 uA each at balance and swing o2 once the first stage has amplified the overdrive by A1. The
delay has no limit of its own, because it is common to both edges of a pulse, and the difference
between the rising and the falling delay (2.5 ns at tt) is what the pulse width sees.
