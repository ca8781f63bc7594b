Back end
========

The back end turns the two K1 output pulses of a transition into charge and decides which line has
the higher slew rate. The charge circuit steers a 6 uA current per path into the capacitor of the
line that the path measures, for as long as the path's K1 output is high, so a pair of capacitors
holds after two transitions of one type the sum of one pulse of each path per line. K2 compares
the two capacitors of the pair after its second measurement. Both cells are written by
``python -m sizer netlist`` from the templates in sizer/templates and the tables charge and k2 of
design/sizes.toml. Their schematics are built and measured, and their layouts come with the
detector layout and stay in signoff/pending.

Unless a run is named, the figures below are from ``signoff run signoff/detector.toml`` in the CI
run of commit a9faf1b (build/signoff/detector/spec/values.csv), with the schematics of the charge
circuit, K2 and the front-end cells and the extracted K1, at tt, ss_cold, ss_hot, ff_cold and ff_hot.

Charge circuit
--------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ich_a, ich_b
     - in
     - 6 uA sourced by the bias mirror into each path
   * - out_a, out_b
     - in
     - K1 outputs of path A and B, high during a pulse
   * - dir
     - in
     - transition type, high for recessive to dominant
   * - swap
     - in
     - path A measures canh with swap low and canl with swap high
   * - clear
     - in
     - discharges the pair of the current type
   * - cmp
     - in
     - connects the canh and canl capacitors of the current type to caph and capl
   * - pd
     - in
     - power-down, holds both pairs cleared
   * - caph, capl
     - out
     - to the K2 inputs
   * - vdd, vss
     - supply
     -

Each path steers its current with a pair of pmos switches (ms, 1 um over 0.5 um) whose gates are
the K1 output and its inverse. While the output is high the current flows through the charge switch
into the path's routing node, and while it is low through the dump switch into a diode-connected
nmos (md, 1 um over 1 um), which holds the dump node near 0.9 V, the middle of the capacitor range.
The source node of the pair stays at the source-gate voltage of the conducting switch in both
states (about 1.6 V at tt), so the cascoded source of the bias mirror stays in saturation and its
current is never switched off (Adaptive matching of the slew rates in the CAN bus, section 6.4,
figure 6.18). The wells of the steering switches are tied to vdd. A well tied to the switch's
source forward-biases the drain junction once a capacitor rises above about 1.6 V, and at tt a
capacitor at 1.95 V then lost 65 mV in 100 ns.

Transmission gates (0.6 um over 0.6 um nmos, 1.2 um over 0.5 um pmos) route the paths. swap selects
the line of each path, and dir selects the pair, so only the steering switches change state during
a pulse. cmp connects the two lines of the current pair to caph and capl. The four capacitors are
squares of cap_cmim (25.765 um, 999.9 fF at cap_typ, 2,655 um2 in all), derived by sizer from
charge.design.capacitance_pf. Each is discharged by an nmos switch (mk, 0.6 um over 0.6 um) whose
gate is clear AND dir (clear AND NOT dir for the other pair) OR pd, built as an AOI21 gate and an
inverter. A dummy of half the switch's width at its length (mkd, 0.3 um over 0.6 um), with drain and
source on the capacitor, is driven by the switch gate inverted once more, so it takes up its channel
charge just after the switch has released its own (equation 6.35). sizer derives the dummy from the
switch. Every device that sees the full supply is drawn at 0.6 um (nmos) or 0.5 um (pmos) or longer,
and tests/test_charge.py checks it on the netlist.

.. list-table::
   :header-rows: 1

   * - Device
     - Count
     - W / L (um)
   * - ms, steering pmos
     - 4
     - 1 / 0.5
   * - md, dump diode
     - 2
     - 1 / 1
   * - mtn, mtp, transmission gates (4 line, 4 pair, 2 cmp)
     - 10
     - 0.6 / 0.6 and 1.2 / 0.5
   * - mln, mlp, inverters and AOI21 gates
     - 30
     - 0.6 / 0.6 and 1.2 / 0.5
   * - mk, discharge switch
     - 4
     - 0.6 / 0.6
   * - mkd, dummy (derived)
     - 4
     - 0.3 / 0.6
   * - cap_cmim (derived)
     - 4
     - 25.765 square

Charge bench
------------

benches/charge.sp drives the cell with ideal digital pulses in place of the K1 outputs and takes
ich_a and ich_b from the bias mirror cell. caph and capl carry 250 fF each, the load of K2's input
capacitors. The cell starts from pd. Each capacitor takes a 30 ns and a 90 ns pulse, from path A
and path B in turn. The recessive-to-dominant pair is then filled to the top of its range by two
165 ns pulses of each path with the swap held, so a mismatch of the two path currents is no loss.
The other pair takes pulses of 140 and 130 ns and is held for 20 us. A second transient, with the
dummy gates held at vss through 1 Ohm from the bench, gives the voltage left without the dummies.
The bench runs at reltol 1e-5 with a 10 ns maximum step. Against reltol 1e-6 and 0.5 ns at tt and
ss_cold every figure agreed within 1.1 ps and 0.02 mV, while reltol 1e-3 missed by 22.5 ps at
ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - tt
     - Over the five corners
   * - slope_mv_ns, charge per ns of width, mean of the four capacitors
     - I / C = 6 uA / 1 pF = 6 mV/ns, 6.00 (tt), 5.46 (ss, wcs) and 6.66 mV/ns (ff, bcs) by sizer
       predict
     - 5.946 mV/ns
     - 5.405 (ss_cold) to 6.629 mV/ns (ff_hot)
   * - edge_error_ps, charge of one pulse beyond I times its width
     - 
     - 343 ps
     - 307 (ff_hot) to 380 ps (ss_cold), the two values of a corner within 0.5 ps
   * - top_end_v, pair filled by four 165 ns pulses
     - 4 x 165 ns x 6 mV/ns = 3.96 V over two capacitors, about 1.98 V each
     - 1.961 V
     - 1.784 V at ss_cold (row charge_top_end_ss_cold, at least 1.75 V)
   * - top_loss_pct, slope of the last pulse against the first (row limit 1%)
     - 
     - 0.53%
     - 0.36 (ss_cold) to 0.77% (ff_hot)
   * - clear_left_mv, with the dummies
     - 
     - -0.09 mV
     - -0.06 to -0.10 mV
   * - clear_left_without_dummy_mv
     - W L Cox (VDD - Vth) / 2C, equation 6.35: 0.36 um2 x 4.9 fF/um2 x 2.6 V / 2 pF = 2.3 mV
     - -2.45 mV
     - -1.89 to -3.16 mV
   * - clear_difference_mv, within a pair, with and without the dummies
     - zero without mismatch
     - 0 mV
     - 0 mV
   * - hold_change_mv, change of a pair difference over 20 us (finding R12)
     - 
     - -0.0001 mV
     - -0.023 mV at ff_hot
   * - cpu_s, CPU seconds of one run
     - 
     - 12.5 s
     - 12.0 to 14.5 s

The hand calculation of the charge injection takes 7 nm of gate oxide for the sg13_hv devices and
a threshold of 0.7 V. The edge error is the same on every capacitor, so it adds a constant to both
lines and drops out of the pair difference. It moves with the pulse's width by less than the 1.1 ps
of the settings check. The top-of-range case shows finding R25's 1.71 V with margin: at ss_cold and
3.0 V a capacitor reaches 1.784 V and the last pulse still delivers 99.64% of the first pulse's
charge per ns. Ten samples with mismatch at tt (by hand, signoff sim with --samples 10) gave a
slope sigma of 0.108 mV/ns, an edge-error sigma of 4.4 ps, a top-loss range of 0.48 to 0.56% and a
clear-difference sigma of 0.048 mV with the dummies and 0.034 mV without. The dummies take the level
left after clear from -2.45 mV to -0.09 mV, but under mismatch they do not shrink the difference
within a pair, which is what K2 sees.

The routing nodes between the transmission gates share charge with a capacitor when dir or swap
connects them to it. In the cell test at tt a cleared pair picked up 8 and 10 mV when dir selected
it while the other pair held 0.65 and 0.30 V, and a held capacitor lost 4.8 mV when swap changed.
The shift follows the voltages that the nodes carried, so it is common to a pair where its two
capacitors hold similar voltages, and it reaches the pair difference through the difference of the
held voltages and the mismatch of the nodes (about 20 fF each). No bench figure holds it yet. A
steering switch per pair on every path, with no node shared between the pairs, would remove it.

Accumulated pair
----------------

Since the detector schematic exists, the risetime bench measures the same differences on the
whole detector (doc/detector.rst), and the pair bench has left the sign-off run. It runs with
``make pair`` from signoff/pair.toml, and its figures below are those of the CI run named above.

benches/pair.sp runs the front end, both K1 and the charge circuit for two transitions of each
type, one in each swap state, with equal edges of 10, 25, 50 and 100 ns, and again with canh 1 ns
slower. A case has four slots of 330 ns with the edge 50 ns into the slot, then both pairs are
cleared. The charge circuit alone is held in power-down for the first 20 ns, because its
capacitors have no dc path while clear is low. The bench checks that each case starts from cleared
pairs (within 20 mV), that each slot charges both capacitors of its own type by at least 0.1 V and
moves the other pair by less than 20 mV, and that the difference grows when canh slows. Where a
check fails it prints no figure. The pair difference, canh less canl, is slope_N_mv_ns per ns of
canh rise time (mean of both transition types) and diff_N_ns, for equal edges, in ns of rise time
(once for each type). The bench runs at reltol 1e-5 with a 1 ns maximum step. Against a run with
0.1 ns steps at tt, diff_N_ns agreed within 0.016 ns at every edge, while reltol 2e-5 was 0.026 ns
off at 10 ns edges. At ff_hot the two agreed within 0.017 ns at 25, 50 and 100 ns edges, but at 10 ns
edges, where the slope is only 0.17 to 0.18 mV/ns, diff_10_ns read 18.1 against 20.0 ns and -10.7
against -11.2 ns (3.33 against 3.44 mV).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slope_10_mv_ns
     - 1.04
     - 1.21
     - 0.25
     - 1.05
     - 0.19
   * - slope_25_mv_ns
     - 1.61
     - 1.81
     - 0.87
     - 1.65
     - 0.83
   * - slope_50_mv_ns
     - 1.97
     - 2.10
     - 1.22
     - 2.15
     - 1.40
   * - slope_100_mv_ns
     - 2.54
     - 2.42
     - 1.75
     - 3.01
     - 2.51
   * - diff_10_ns (recessive to dominant, dominant to recessive)
     - -1.09, 1.09
     - -2.60, 2.40
     - -1.11, 1.47
     - -0.25, 0.25
     - 17.9, -10.6
   * - diff_25_ns
     - -1.17, 1.21
     - -2.04, 2.06
     - -0.72, 0.89
     - -0.77, 0.76
     - 2.42, -2.32
   * - diff_50_ns
     - -0.80, 0.86
     - -1.69, 1.76
     - -0.17, 0.27
     - -0.43, 0.45
     - 1.79, -1.74
   * - diff_100_ns
     - -0.09, 0.12
     - -0.66, 0.72
     - 0.41, -0.35
     - 0.12, -0.10
     - 1.45, -1.39
   * - top_100_v, highest capacitor, 100 ns edges with canh 1 ns slower
     - 1.51 V
     - 1.42 V
     - 1.48 V
     - 1.49 V
     - 1.54 V
   * - cpu_s
     - 205 s
     - 292 s
     - 178 s
     - 355 s
     - 208 s

The plan expected about 6.7 mV/ns at 50 ns edges: 2 x 6 mV/ns for one pulse of each path on a
capacitor, times the 0.56 ns of width per ns of rise time that the pulse bench measures when both
lines slow together. The pair bench reads 1.97 mV/ns at tt. With only canh slower, the two filter
currents no longer cancel at voff, and C dVSYM/dt flows into voff, whose impedance (the follower's
1/gm of 14 kOhm at tt with 2 pF) is not small against the 16 kOhm filter resistors. voff then moves
against the canh pulse and with the canl pulse: at 50 ns edges at tt the canh pulse grows by
0.37 ns and the canl pulse by 0.19 ns for 1 ns of canh rise time, against 0.57 ns and 0.00 ns with
voff held by an ideal source (both runs by hand on the pair bench's deck, widths of the K1 outputs
in the 50 ns cases). So the difference, which is what K2 sees, grows by only 0.18 ns of width per
ns of rise time. At 10 ns edges the uncancelled current is largest (1 pF x (1/10 - 1/11) V/ns =
9.1 uA for 10 ns), and at ss_hot and ff_hot almost nothing is left.

The equal-edge difference is the polarity difference of finding R16 that the swap cannot cancel,
divided by this slope. It changes sign with the transition type, because the canh pulse is positive
for recessive to dominant and negative for dominant to recessive. In ns of rise time it is 0.8 ns at
50 ns edges at tt and 1.7 ns at ss_cold, and 18 ns at 10 ns edges at ff_hot, where the slope
vanishes. These are the errors that the risetime bench of the detector will measure against the
binding limit of +-1 ns (row risetime_error), before K2's residual offset is added. K2's offset
budget of 0.35 mV sigma was set for 7 mV/ns and is 0.18 ns sigma at 1.97 mV/ns. A voff held
stiffer raises the slope, but it also removes the part of the input-charge asymmetry that voff
now cancels (with an ideal voff the canh and canl pulses of the same path differ by 0.88 ns at
50 ns edges at tt), so the front end needs a change that treats both together.

sizer predict carries the voff share (doc/sizer.rst, section Slope predictions), and sizer compare
holds it against this bench. The 10 ns lines miss, so the row unbuilt:proof:slope_prediction stays
open with them.

K2
--

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - canh and canl capacitor of the current type, connected through the charge circuit while cmp
       is high
   * - az
     - in
     - auto-zero of the three stages, inputs tied to the common level
   * - latch
     - in
     - low: the output stage amplifies; high: it regenerates and holds
   * - hsr
     - out
     - high when inp is below inn (the canh capacitor holds less, so canh has the higher slew rate)
   * - ik2
     - in
     - 10 uA sourced by the bias mirror
   * - pd
     - in
     - power-down: every current off, hsr low
   * - vdd, vss
     - supply
     -

K2 follows Adaptive matching of the slew rates in the CAN bus, section 6.5 (figures 6.19 and 6.20).
Three stages amplify the difference of the two capacitors. Each is a pmos pair (12 um over 1 um in
the first stage, 6 um over 0.5 um in the second and third) in a well of its own tied to its sources,
with a 4.1 uA tail, nmos loads in the linear region (0.3 um over 16 um, gate at vdd), nmos diode
clamps across the outputs (0.3 um over 0.6 um), and an nmos switch (0.3 um over 0.6 um) from each
drain to its own gate. While az is high the switches close every stage in unity gain, and its offset
is stored on its input capacitors (equation 6.36), 0.35 pF in the first stage and 0.1 pF in the
second and third on each side (726 um2 of cap_cmim, against the 800 um2 of the plan). sizer derives
the capacitor sides from k2.design. The stage outputs sit between 0.24 and 0.7 V, so the first pair
takes the step of its inputs from the common level of the auto-zero to any capacitor voltage
between 0.05 and 1.75 V at 3.0 V. During az the inputs are tied to vcm, the output level of a
replica of one first-stage side, held by a MOS capacitor. The switches have no dummies: the common
part of their charge is rejected by the next pair, and a dummy's own mismatch added to the offset
in simulation.

The output stage is a pmos pair into linear loads while latch is low. When latch rises, switches cut
the pair and its loads off the two latch nodes, the tail current is steered to vss so that the
mirror gate sees no step, and a cross-coupled latch regenerates. The latch is reset to equal nodes
during az and armed only by a latch-low phase, so an auto-zero that no comparison follows does not
decide from equal nodes. hsr is held by a gated NOR latch behind buffer inverters, which the latch
nodes reach only while latch is high. pd takes the mirror gates to their rails and forces hsr low.
ik2 feeds an nmos diode that is mirrored into a pmos reference for all tails. Every device that
sees the full supply is at least 0.6 um (nmos) or 0.5 um (pmos) long, and tests/test_k2.py checks it.

K2 bench
--------

benches/k2.sp connects two ideal 1 pF capacitors to K2 through bench switches, as the charge
circuit connects its capacitors while cmp is high, and feeds ik2 from an ideal 10 uA source. The
sequence of each comparison is that of the plan: az from 50 to 249 ns, cmp from 250 ns, latch
rising at 300 ns and hsr read 50 ns later. az falls 0.5 ns before cmp rises, because K2 releases
its inputs one buffer after az falls. The first slot decides on -100 mV, so the offset is measured
after a decision as in the detector. The offset slots hold the capacitors equal until az ends, then
connect them with latch low while a current of 19.05 nA ramps their difference down to -2 mV, up
to 2 mV and back. The output stage's difference crosses zero on the way up and on the way down, and
the mean of the two crossings drops the stages' delay. The change that K2 itself gives the floating
capacitors when cmp connects them is taken off, so the offset is the difference that they must hold
before cmp. The decision slots set the capacitors to 100 mV, -0.3 mV, -100 mV and 0.3 mV in turn, at
a common mode of 0.2 V and again at 1.7 V, and a last auto-zero must leave hsr alone. The bench runs
at reltol 1e-4 with a 2 ns maximum step. Against reltol 1e-5 and 0.1 ns at tt and ff_hot, on two
mismatch samples at tt and one at ss_cold, offsets agreed within 0.0015 mV and latch delays within
0.001 ns. The 30-sample rows run the deck up to the offset at 1.7 V alone (decisions = 0).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation or second measurement
     - tt
     - Over the five corners
   * - offset_mv, 30 samples at tt and ss_cold, sigma (stretch limit 0.35 mV)
     - a bisection on the decisions (tests/cases/k2/bisect.sp) on six samples at tt and four at
       ss_cold: 0.020 mV rms and at most 0.039 mV from the ramp
     - 0.095 mV
     - 0.082 mV at ss_cold
   * - offset_mv, 30 samples, mean
     - 
     - 0.014 mV
     - 0.012 mV at ss_cold
   * - offset_mv and offset_low_mv without mismatch, common mode 1.7 and 0.2 V
     - zero by symmetry
     - -0.0002, 0.0000 mV
     - at most 0.017 mV (ss_hot)
   * - decision_ok, 0.3 mV of each sign right after 100 mV of the other, at 0.2 and 1.7 V
     - 
     - 4 of 4
     - 4 of 4 at every corner
   * - latch_ns, latch to a valid hsr (stretch limit 50 ns)
     - 
     - 1.87 ns
     - 1.45 (ff_cold) to 2.41 ns (ss_hot)
   * - kickback_mv, largest change of the capacitor difference from az, cmp and latch
     - 
     - 0.012 mV
     - 0.012 to 0.014 mV
   * - kickback_ns, the same at 6.7 mV per ns
     - 
     - 0.0018 ns
     - 0.0017 to 0.0020 ns
   * - idd_ua, vdd plus ik2, mean over the bench
     - 10 uA diode + 4.1 uA reference + 4 x 4.1 uA tails + 2.1 uA replica = 32.7 uA
     - 33.9 uA
     - 33.4 to 34.6 uA
   * - current with pd asserted, mean 0.5 to 1 us after pd
     - leakage
     - 0.66 nA
     - 0.52 to 3.29 nA (ff_hot)
   * - cpu_s, CPU seconds of the full run
     - 
     - 12.8 s
     - 12.4 to 15.8 s

The decision sense has a test of its own on the cell (tests/test_k2.py, deck tests/cases/k2/sense.sp):
with caph 1 mV below capl hsr reads 3.299 V, and with caph 1 mV above 0.0004 V. The fault
k2_autozero_open holds the gates of the auto-zero switches at vss, so the stages are never placed
in unity gain. Its check runs the bench on one mismatch sample at tt and holds the offset within
1 mV. The healthy cell passes it, and the patched cell no longer trips within the +-2 mV ramp.

The residual offset sigma meets the 0.35 mV of the plan at both corners of the row. It is largest
at ff_cold (0.232 mV in a 30-sample run by hand), where the gain of a stage falls to about 3.5
against 5 at tt. Loads biased from an nmos diode instead of vdd held the gains at 4.6 to 5.3 at
every corner but raised the sigma to 0.149 mV at tt and 0.140 mV at ss_cold, so they were not
kept. The offset also depends on the decision before the previous auto-zero by up to 0.02 mV,
because the first stage's common mode settles with time constants near 100 ns inside the 200 ns
of az. The kT/C noise of the 0.35 pF storage capacitors, about 0.15 mV rms differential, is not
simulated, and it is of the order of the 0.3 mV decision cases. The switch charge mismatch that
the models do not hold is not in the figures either. The plan set 0.35 mV for 7 mV/ns; at the pair
slope that the pair bench measures (1.97 mV/ns at 50 ns edges at tt) the 0.095 mV sigma is 0.05 ns
of rise time.

The sequencer must end az before cmp rises: if they overlap, the tie switches short the charge
capacitors to vcm. While cmp connects them K2 loads each charge capacitor with about 40 fF, a 4%
share of the 1 pF, which scales the difference and does not shift it.

Sums against the plan
---------------------

Current, at tt from the rows of the same CI run: the bias mirror's own 30.05 uA (iref included),
two K1 at 73.88 uA (their ibias included), the two charge currents of 6.02 uA, K2's 33.9 uA (ik2
included) and the voff resistor and follower at 10.03 uA each add up to 243.8 uA without the logic,
against the plan's 275 uA and the limit of 400 uA. The detector current itself is measured when the
detector exists.

Area: the two K1 as drawn (2 x 3,757.6 um2) and the plan's estimates for the rest (19,000 um2), with
the drawn capacitors of the charge circuit (2,655 um2 against 2,800) and of K2 (726 um2 against 800)
in place of their estimates, add up to 26,296.2 um2 against the limit of 30,000 um2. The charge
circuit and K2 have no layout yet, so their switches and logic are still counted in the plan's
3,000 um2 for bias, K2, logic and switches.
