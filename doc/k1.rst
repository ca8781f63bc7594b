K1 comparator
=============

K1 turns the pulse on a differentiator node into a logic pulse whose width follows the slope of the
bus edge. It compares its input with voff (1.6 V) and trips at a designed threshold of 50 mV, so each
measurement path carries its own threshold and no reference string is shared between paths. The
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

The second stage is an nmos pair XM5 and XM6 driven by the first-stage outputs, with pmos sources
XM9 and XM10, pmos cascodes XM11 and XM12, and a cascoded nmos mirror XM13 to XM16 that folds the
two branches into the single-ended node o2. The cascoded mirror keeps the drain voltages of XM13 and
XM14 equal, so the second stage adds no systematic offset. Two
inverters buffer o2 to out.

The bias cell is a self-biased cascode. The reference flows through XRC (25 kOhm) into XMBC and
XMBB, so the cascode gates sit at ibias and the mirror gates at vbn, 0.25 V lower, which keeps every
nmos sink in saturation with 0.25 V across it. XMNP1 and XMNP2 pull the same current through the
pmos pair XMPB and XMPC with XRP, which sets vbp and vcp for the folded stage.

pd asserted pulls vbn and ibias to vss and vbp and vcp to vdd, so every current stops, and holds o2
low, so out is low. The reference that feeds ibias must be switched off by the same pd, because the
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
     - 6 / 2
     - second-stage pair
   * - XM9, XM10
     - pmos
     - 4 / 2
     - folded sources, 10 uA
   * - XM13, XM14
     - nmos
     - 4 / 4
     - folded mirror

Current
-------

K1 draws its current from vdd in four branches: the 10 uA reference through XMBC and XMBB, the
10 uA of the pmos bias branch, the first stage with its 20 uA tail and the 3.9 uA threshold current
through the loads, and the two folded sources of 10.5 uA each. The sum is 65 uA, reference included.
The offset bench prints the same figure as supply_ua from its operating point (row k1_current).

Layout
------

The layout is drawn by layout/k1.py from the kit's SG13_dev PCells (nmosHV, pmosHV, rppd, ptap1,
ntap1), with every size read from design/sizes.toml. The cell is 81.8 um x 96.8 um, as make layout prints it.

The lower row holds the input pair in its own cell, k1_pair, and 14 nmos devices. The pair is a
row of six 10 um x 4 um units, D A B B A D, where A is XM1, B is XM2 and D the dummies, whose
terminals are all tied to vss. A closed ring of four ptap1 PCells surrounds the pair, and
layout/checks/guard_ring.py proves that the ring's diffusion encloses every gate of k1_pair. The
upper row is mirrored and holds the four resistors, 12 pmos devices in one n-well with an ntap1
strip, and 10 nmos devices. Between the rows runs a channel with one Metal3 track a net. Metal2
straps rise from the lower row and Metal4 straps descend from the upper row, so the two never meet.
The tracks are ordered so that every moving net (x1, x2, f1, f2, o2, o3) lies between two quiet ones.

The schematic carries the substrate and the n-well as nets of their own, sub and nwell, tied to vss
and vdd through ptap1 and ntap1 devices whose w and l match the drawn taps. The kit's KLayout LVS
(make lvs-kit) compares them as devices. signoff's own LVS treats them as wires. The ring counts as
one ptap1 in the kit's LVS, so its entry in design/sizes.toml is the rectangle with the ring's area
and perimeter. layout/lvs_kit.sh feeds the kit a converted copy of the schematic, because the kit's
reader builds devices only from M and R cards, and because the kit's deck reads a bent rppd w longer
than the PCell's l.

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
     - 3.60 mV at its input (table below) / A1 of 5.02
     - 0.717 mV
   * - total
     - root sum of squares
     - 1.40 mV

The first-stage gain A1 is the pair gm times the load, 84.4 uS x 59.5 kOhm = 5.02. At the input of
the second stage the contributions are XM5 and XM6, 1.414 x 7 mV / sqrt(12) = 2.86 mV, XM9 and
XM10, 1.414 x 4.5 mV / sqrt(8) x gm9/gm5 (31.3 / 47.3 uS) = 1.49 mV, and XM13 and XM14,
1.414 x 7 mV / sqrt(16) x gm13/gm5 (30.7 / 47.3 uS) = 1.61 mV, which add to 3.60 mV. The cascodes,
the switches and the threshold current add nothing to the offset, because the offset figure is the
mean over both flip states, in which the same XMOS current flows.

The predicted 1.40 mV meets the design target of 1.5 mV, which leaves room for a 30-sample sigma that
reads up to 1.28 times low against the limit of 2.0 mV.

Threshold
---------

At the trip point the threshold current is the difference of the pair currents, 11.84 - 7.90 =
3.94 uA at tt, and the threshold is that current over the pair gm, 3.94 uA / 84.4 uS = 46.7 mV.
The mirror ratio of XMOS to XMBB is 0.28, and the current is higher than 2.8 uA because the drain of
XMOS sits near 2 V against 0.3 V for XMBB.

Both the threshold current and the tail current are copies of the reference, and the input pair runs
in moderate inversion (Vgs - Vth of 0.23 V at tt), where the threshold depends only weakly on
temperature.

Measured figures
----------------

The schematic figures were made with ``signoff sim signoff/detector.toml offset --schematic --corner
C --samples 30`` for each corner C, before the layout existed. vos_mv is the mean of V(inp) - V(inn)
at the four trip points (two polarities, two flip states) and threshold_mv is half the difference
between the flip states.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Mean +- 3 sigma (mV)
     - Threshold (mV)
   * - tt
     - 1.28
     - 4.09
     - 46.8
   * - ss_hot
     - 1.28
     - 3.96
     - 52.1 (XMOS at 0.58 um)
   * - ff_cold
     - 1.22
     - 3.76
     - 53.5 (XMOS at 0.58 um)
   * - ss_cold
     - 1.20
     - 3.71
     - 54.5 (XMOS at 0.58 um)

The threshold figures marked 0.58 um were made before XMOS was narrowed to 0.56 um to centre the
threshold between tt and ss_cold. The predicted offset sigma of 1.40 mV lies 9% to 17% above these
30-sample figures.

With XM1 at half width (the fault k1_half_width) the same schematic run read vos_mv of 91 to 97 mV
at tt, so k1_offset_3sigma fails as it must.

Delay
-----

The delay bench (benches/delay.sp) finds the trip point with flip low, then steps inp from 20 mV
below to 20 mV above it and back, with 50 fF on out. At tt the schematic gives 14.9 ns for the
rising output and 14.9 ns for the falling output (``signoff sim signoff/detector.toml delay
--schematic --corner tt``). The delay is set by the second stage, whose 5 uA branch currents slew the
node o2 once the first stage has amplified the 20 mV by A1.
