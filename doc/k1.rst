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
XM14 equal, so the second stage adds no systematic offset. Two inverters buffer o2 to out.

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
     - 2 x 6 / 2
     - second-stage pair
   * - XM9, XM10
     - pmos
     - 8 / 4
     - folded sources, 10 uA
   * - XM13, XM14
     - nmos
     - 5 / 5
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
ntap1), with every size read from design/sizes.toml and every net from netlist/k1.spice. The cell is
86.6 um x 100.8 um, as make layout prints it.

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
     - 2.30 mV at its input (below) / A1 of 5.02
     - 0.457 mV
   * - total
     - root sum of squares
     - 1.28 mV

The first-stage gain A1 is the pair gm times the load, 84.4 uS x 59.5 kOhm = 5.02. At the input of
the second stage, where gm5 is 61.9 uS, the contributions are:

.. list-table::
   :header-rows: 1

   * - Devices
     - Calculation
     - Sigma at the second-stage input
   * - XM5, XM6
     - 1.414 x 7 mV / sqrt(12 x 2)
     - 2.02 mV
   * - XM9, XM10
     - 1.414 x 4.5 mV / sqrt(8 x 4) x gm9/gm5 (30.8 / 61.9 uS)
     - 0.56 mV
   * - XM13, XM14
     - 1.414 x 7 mV / sqrt(5 x 5) x gm13/gm5 (29.1 / 61.9 uS)
     - 0.93 mV

The cascodes, the switches and the threshold current add nothing to the offset, because the offset
figure is the mean over both flip states, in which the same XMOS current flows.

The predicted 1.28 mV meets the design target of 1.5 mV, which leaves room for a 30-sample sigma that
reads up to 1.28 times low against the limit of 2.0 mV. The second stage was enlarged to reach it.
With XM5 and XM6 at 6 / 2, XM9 and XM10 at 4 / 2 and XM13 and XM14 at 4 / 4 the same calculation gave
1.40 mV, a 100-sample schematic run at tt read 1.50 mV, and the extracted layout read 1.67 to
1.81 mV over the four corners with mean +- 3 sigma reaching 5.89 mV against the limit of 6.0 mV
(CI run of commit 22609c2). With the present sizes the 100-sample schematic run at tt
reads 1.34 mV (``signoff sim signoff/detector.toml offset --schematic --corner tt --samples 100``),
4% above the prediction.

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

The figures below are those of ``signoff run signoff/detector.toml`` in CI, on the extracted K1,
with 30 samples at each corner. vos_mv is the mean of V(inp) - V(inn) at the four trip points (two
polarities, two flip states) and threshold_mv is half the difference between the flip states.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Mean +- 3 sigma (mV)
     - Threshold (mV)
     - Current (uA)
   * - tt
     - 1.14
     - -3.30 to 3.54
     - 46.8
     - 63.6
   * - ss_hot
     - 1.20
     - -3.46 to 3.73
     - 50.3
     - 63.3
   * - ff_cold
     - 1.13
     - -3.26 to 3.50
     - 51.4
     - 64.3
   * - ss_cold
     - 1.10
     - -3.19 to 3.43
     - 52.4
     - 64.0

The limits are 2.0 mV of sigma and -6.0 to 6.0 mV for mean +- 3 sigma, and 45 to 55 mV for the
threshold (a stretch row). The predicted sigma of 1.28 mV lies 7% to 16% above these 30-sample
figures. The threshold moves by 2.1 mV between -40 and 125 C at ss and 3.0 V, far less than a
pair with a fixed tail current was expected to move in the design review (D3). The current matches
the hand sum of 65 uA within 3%.

With XM1 at half width (the fault k1_half_width) a schematic run at tt read vos_mv of 91 to 97 mV
(``signoff sim signoff/detector.toml offset --schematic --corner tt --samples 30`` on the patched
netlist), and the fault run of sign-off fails k1_offset_3sigma as it must.

Delay
-----

The delay bench (benches/delay.sp) finds the trip point with flip low, then steps inp from 20 mV
below to 20 mV above it and back, with 50 fF on out. The extracted K1 takes 29.2 ns for the rising
output and 30.1 ns for the falling output at tt, and 26.3 to 34.1 ns over the four corners (rows
k1_delay_rise and k1_delay_fall of the same sign-off run). The schematic gives 18.7 ns and 19.5 ns
at tt (``signoff sim signoff/detector.toml delay --schematic --corner tt``). The delay is set by the
second stage, whose 5 uA branch currents slew o2 once the first stage has amplified the overdrive
by A1. The extracted wiring of that run adds 24 fF at o2, 24 fF at x1 and 26 fF at x2, which accounts
for the difference. The delay has no limit of its own, because it is common to both edges of a pulse, and
the difference between the rising and the falling delay (0.9 ns at tt) is what the pulse width
sees.
