Front end
=========

The front end turns each bus edge into a pulse at the inputs of a K1 path. A high-swing cascode
mirror copies the 10 uA reference into every block, a source follower holds the common node voff,
one differentiator per line turns the edge into a pulse on its filter node (chf, clf), and one input
selector per path routes the measured line and voff to the K1 inputs by the transition type (dir) and
the path exchange (swap). The four cells are written by ``python -m sizer netlist`` from the
templates in sizer/templates and the tables of design/sizes.toml. The schematics are built and
measured. Their layouts come with the detector layout and stay in signoff/pending.

Unless a run is named, the figures below are from ``signoff run signoff/detector.toml`` in the CI
run of commit 93ca18d (build/signoff/detector/spec/values.csv), with the extracted K1 and the
schematics of the front-end cells, at tt, ss_cold, ss_hot, ff_cold and ff_hot.

Bias mirror
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - iref
     - in
     - 10 uA sunk into the cell, switched off outside with pd
   * - ib_a, ib_b
     - out
     - 10 uA sourced into the ibias pin of each K1
   * - ich_a, ich_b
     - out
     - 6 uA sourced into each charge path
   * - ik2
     - out
     - 10 uA sourced into K2's bias
   * - ivr
     - out
     - 10 uA sourced into the voff resistor of the reference
   * - isf
     - out
     - 10 uA sourced into voff, the bias of the voff follower
   * - pd
     - in
     - power-down, asserted high
   * - vdd, vss
     - supply
     -

The nmos reference is a cascode whose gate bias is the drop of iref across rn (0.5 um by 68 um
rppd, 0.35 V at tt), as in K1's own bias. Two nmos cascode copies sink 10 uA each from the pmos
reference (mpr with its cascode mprc) and from the pmos cascode bias device mpcb. mpcb follows the
high-swing condition of Adaptive matching of the slew rates in the CAN bus, section 6.1, equation
6.8, W4/L4 = W8/(4 L8), with mpr as the mirror device. sizer derives its length from mpr's size
(2 um over 1.6 um against 5 x 2 um over 2 um). Every pmos output is a stack of units of 2 um by 2 um
under a cascode of the same units, m = 5 for 10 uA and m = 3 for 6 uA. The nmos side carries its own
cascode bias, so the pmos side never waits for a current that it sources itself and the mirror has
no zero-current state. pd pulls vbn and the iref node to vss and vbp and vcp to vdd.

.. list-table::
   :header-rows: 1

   * - Figure (bias bench)
     - Hand calculation
     - tt
     - Over the five corners
   * - ib_ua, ik2_ua, ivr_ua, isf_ua at VDD 3.0 and 3.6 V
     - 10 uA, ratio 5:5
     - 10.03 to 10.04 uA
     - 10.01 to 10.09 uA
   * - ich_ua at VDD 3.0 and 3.6 V
     - 6 uA, ratio 3:5
     - 6.016 to 6.024 uA
     - 6.009 to 6.052 uA
   * - own_ua, iref included
     - 10 + 2 x 10 = 30 uA
     - 30.05 uA
     - 30.02 to 30.15 uA
   * - headroom_v, rise of ib_a above 1.5 V before 1% of current is lost, VDD 3.0 V
     - VDD - Vdsat8 - Vdsat7 - 1.5 V (equation 6.2), about 1.0 V
     - 1.06 V
     - 0.97 (ss_hot) to 1.12 V
   * - pd_pa, VDD 3.6 V
     - leakage only
     - 1.15 pA
     - 0.03 pA (ss_cold) to 968 pA (ff_hot)

The loads are held at the highest voltage that each presents: 1.5 V for K1's ibias pin (1.23 to
1.42 V over the corners), 1.6 V for a charge capacitor at the end of a 100 ns pair with its switch,
1.5 V for K2, 0.9 V for the voff resistor and 1.9 V for voff. Between 3.0 and 3.6 V each output moves
by 0.13% at tt.

voff reference
--------------

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ivr
     - current in from the bias mirror, across rr to vss
   * - voff
     - common node of the differentiators and the K1 reference inputs, fed with isf
   * - vss
     - ground

A copy of iref across rr (1 um by 268 um rppd, 69.3 kOhm) sets the gate of a pmos source follower
(msf, 20 um over 2 um) whose source is voff and whose well is tied to voff, so it has no body
effect. voff is I R + Vsg, independent of VDD, because both are set by cascoded copies of iref. A
2 pF cap_cmim (36.46 um square, derived by sizer) holds voff against the displacement currents. The
follower sinks a rising voff strongly and sources no more than its 10 uA. An nmos follower would need
its gate 1.0 to 1.2 V above voff, which leaves no headroom at 3.0 V, and so was not used.

.. list-table::
   :header-rows: 1

   * - Figure (reference bench)
     - Hand calculation
     - tt
     - Over the five corners
   * - voff_v at VDD 3.0 and 3.6 V
     - 10 uA x 69.3 kOhm + Vsg (0.906 V for a 20/2 pmos at 10 uA, tt, op by hand) = 1.599 V
     - 1.598 and 1.599 V
     - 1.411 (ff_hot) to 1.756 V (ss_cold)
   * - voff_excursion_mv, 10 ns canh against 11 ns canl
     - at most 45 mV: 9.1 uA for 10 ns on 2 pF with no follower and no filter
     - 9.1 mV
     - 7.9 to 10.3 mV
   * - voff_settle_ns, back within 1 mV from the start of the edges
     -
     - 56 ns
     - 25 to 63 ns

voff moves with Vsg over the corners, by -0.19 V at ff_hot and +0.16 V at ss_cold. The
k1_common_mode bench runs K1 at 1.38 and 1.79 V, outside this range.

Differentiators
---------------

``differentiator canh canl chf clf voff vdd vss`` holds both filters. Each line drives the bottom
plate of a 1 pF cap_cmim, so the plate's substrate capacitance loads the bus and never the filter
node. The top plate is the filter node, returned to voff through a 16 kOhm rppd at w 3 um. sizer
derives both from tau = 16 ns and C = 1 pF: R = tau / C = 16 kOhm (corner frequency 9.95 MHz), the
rppd length for 16 kOhm at res_typ (184.985 um with no bend) and the cap_cmim side for 1 pF at
cap_typ (25.765 um). The netlist header records each with the command that wrote it. A gate-grounded
nmos and a gate-to-vdd pmos (1 um and 2 um by 0.45 um) clamp each filter node to the rails. They stay
off for pulses within the rails. The highest filter node of a normal pulse is voff plus the 10 ns
height, 1.756 + 0.65 = 2.41 V at ss_cold against 3.0 V, and the lowest is 1.411 - 0.65 = 0.76 V at
ff_hot, so neither clamp comes within 0.5 V of conducting.

Input selector
--------------

``input_selector la lb voff dir swap inp inn vdd vss`` is placed once per path. Path A takes chf as
la and clf as lb with dir, path B takes clf as la and chf as lb with the complement of dir, so that
dir high always means a positive pulse on la. swap high selects lb. The measured line passes one
transmission gate to an inner node and a second one to inp (positive pulse) or inn (negative pulse),
and voff goes to the other input. The polarity is dir xor swap, made by a transmission-gate xor and
two inverters. Signal gates are 2 um nmos and 4 um pmos at 0.45 um, logic devices 0.6 um and 1.2 um.

.. list-table::
   :header-rows: 1

   * - Slot of the pulse bench
     - Transition
     - Path A
     - Path B
   * - 0
     - recessive to dominant, swap low
     - canh, positive, on inp
     - canl, negative, on inn
   * - 1
     - dominant to recessive, swap low
     - canh, negative, on inn
     - canl, positive, on inp
   * - 2
     - recessive to dominant, swap high
     - canl, negative, on inn
     - canh, positive, on inp
   * - 3
     - dominant to recessive, swap high
     - canl, positive, on inp
     - canh, negative, on inn

Pulses
------

The pulse bench drives both lines with ramps of 1 V in 10, 25, 50 and 100 ns through the four slots
above, with both K1 and the whole front end. Slots 16 to 23 repeat a dominant and a recessive slot
with edges 1 ns slower (11, 26, 51 and 101 ns), with swap low for 11 and 51 ns and high for 26 and
101 ns. Each slower slot is held against the base slot of the same kind, which gives every path a
width slope for each polarity (pulse.width_slope_N_ns_per_ns, in the order path A positive, path A
negative, path B positive, path B negative). The slope of a path is taken from one line only, so a
mismatch between the two filters can bias it. pulse.risetime_error_N_ns is each width difference
divided by the mean slope of the two polarities of its path, with the sign of the difference.
pulse.lead_diff_N_ns is the rising K1 output of the path that measures CANH minus that of the path
that measures CANL, one for each base slot.

The transient uses reltol 5e-5 and steps of at most 1 ns. At tt and ff_hot, with the revised K1
schematic, its width differences, rise-time errors and lead differences agree within 0.011 ns with
a run at reltol 1e-5 and 0.1 ns steps (runs by hand during the K1 revision, signoff sim run.sp with
the settings edited), where reltol 1e-4 was 0.032 ns off in the rise-time error of 10 ns edges at
ff_hot. ss_cold was not compared. With the K1 schematic a run takes about 43 CPU-seconds, against 26
to 28 for the 16 base slots alone. benches/pulse_heights.py
compares the heights with the exact ramp response of the sizing library (equations.ramp_peak) at
the corner's rppd and cap_cmim values, read from the kit. The figures below are those of the CI run
of commit ac39153, with the revised K1 extracted.

.. list-table::
   :header-rows: 1

   * - Edge
     - Exact height, tt
     - Height error, tt
     - Height error, five corners
     - Width at K1, tt
     - Width equation, unloaded and loaded
   * - 10 ns
     - 743.6 mV
     - -12.6 to -12.3%
     - -13.7 to -11.8%
     - 74.6 to 74.7 ns
     - 52.7 and 62.4 ns
   * - 25 ns
     - 505.8 mV
     - -8.4 to -8.3%
     - -9.2 to -7.3%
     - 80.9 to 81.1 ns
     - 60.7 and 70.3 ns
   * - 50 ns
     - 305.9 mV
     - -4.1 to -3.6%
     - -5.1 to -2.4%
     - 94.0 to 94.1 ns
     - 76.3 and 85.2 ns
   * - 100 ns
     - 159.7 mV
     - -0.7 to -0.4%
     - -1.2 to -0.1%
     - 124.9 ns
     - 112.6 and 120.1 ns

The heights fall short of the equation by more than 5% at 10 and 25 ns edges at every corner, and
by 5.08% at 50 ns at ss_hot. These are listed misses of the pulse_height_error row. The filter node
carries about 0.2 pF besides the 1 pF cap_cmim (pulse.node_pf, 0.193 to 0.211 pF, 0.199 pF at tt),
most of it the gate of K1's 80 um2 input device (176 fF in an ac run of the node at tt by hand in the
front-end issue, 48 fF from the two selectors and 31 fF from the clamps and the rppd). The plateau R
C dV/dt does not depend on it, but the time constant becomes R (C + 0.199 pF) = 19.2 ns, and the
exact response with that time constant is the 649.8 mV that the bench measures at 10 ns and tt,
since pulse.node_pf is taken from that height. With the filter nodes buffered ideally (followers
study below) the heights come within 0.4% of the equation. The widths at K1's output are longer
than the loaded equation by 4.8 to 12.2 ns, K1's fall delay on the slow tail less its rise delay on
the steep front. The width grows by 0.52 to 0.57 ns per ns of edge (pulse.slope_ns_per_ns) against
0.672 from the unloaded equation and 0.647 from the loaded one.

Every K1 sees a positive pulse on inp and a negative pulse on inn, whatever the path and the swap,
so a difference between its responses to the two polarities appears as a CANH minus CANL width
difference through one path whose sign changes with the transition type. The table gives, for each
edge, the width difference, the rise-time error that it makes and the lead difference, in ns, each
as positive minus negative pulse (a positive figure means that the positive pulse is wider or, for
the lead, later) and the largest in size of the four values of the bench. Before is the K1 of commit
5edd839, after is the revised K1 of doc/k1.rst. The schematic rows and the extracted rows before
come from ``signoff sim signoff/polarity_study.toml pulse --schematic --corner C -D k1=FILE`` (with
``--at vdd=3.0`` for ff_hot at 3.0 V), with FILE the schematic of each K1 or the netlist that
signoff's extraction gave for the layout of commit 5edd839. The extracted rows after are those of
the sign-off run of the CI run of commit ac39153 (fresh clone, empty HOME).

.. list-table::
   :header-rows: 1

   * - Corner
     - K1
     - 10 ns
     - 25 ns
     - 50 ns
     - 100 ns
   * - tt
     - before, schematic
     - -0.01 / -0.03 / -0.07
     - -0.06 / -0.12 / -0.05
     - -0.06 / -0.10 / -0.04
     - +0.01 / +0.01 / -0.02
   * - tt
     - before, extracted
     - +0.26 / +0.71 / -0.36
     - +0.08 / +0.16 / -0.20
     - +0.04 / +0.07 / -0.13
     - +0.07 / +0.11 / -0.09
   * - tt
     - after, schematic
     - -0.11 / -0.29 / -0.03
     - -0.13 / -0.27 / -0.03
     - -0.09 / -0.16 / -0.03
     - +0.01 / +0.02 / -0.03
   * - tt
     - after, extracted
     - -0.10 / -0.27 / -0.10
     - -0.16 / -0.35 / -0.06
     - -0.14 / -0.25 / -0.05
     - -0.02 / -0.03 / -0.05
   * - ss_cold
     - before, schematic
     - -0.20 / -0.55 / +0.13
     - -0.23 / -0.50 / +0.12
     - -0.24 / -0.43 / +0.11
     - -0.11 / -0.17 / +0.13
   * - ss_cold
     - before, extracted
     - +0.06 / +0.16 / -0.14
     - -0.13 / -0.28 / -0.01
     - -0.17 / -0.31 / +0.03
     - -0.07 / -0.10 / +0.07
   * - ss_cold
     - after, schematic
     - -0.28 / -0.75 / +0.15
     - -0.30 / -0.62 / +0.13
     - -0.27 / -0.49 / +0.12
     - -0.10 / -0.15 / +0.11
   * - ss_cold
     - after, extracted
     - -0.28 / -0.80 / +0.09
     - -0.35 / -0.76 / +0.11
     - -0.34 / -0.62 / +0.10
     - -0.15 / -0.24 / +0.10
   * - ss_hot
     - before, schematic
     - +0.05 / +0.15 / -0.03
     - +0.03 / +0.06 / -0.01
     - +0.05 / +0.10 / -0.01
     - +0.08 / +0.13 / +0.01
   * - ss_hot
     - before, extracted
     - +0.33 / +1.00 / -0.31
     - +0.18 / +0.41 / -0.17
     - +0.15 / +0.29 / -0.11
     - +0.16 / +0.26 / -0.07
   * - ss_hot
     - after, schematic
     - -0.05 / -0.15 / +0.03
     - -0.04 / -0.10 / +0.01
     - +0.01 / +0.02 / +0.00
     - +0.09 / +0.14 / -0.01
   * - ss_hot
     - after, extracted
     - -0.03 / -0.09 / -0.04
     - -0.06 / -0.14 / -0.01
     - -0.01 / -0.03 / -0.02
     - +0.07 / +0.12 / -0.03
   * - ff_cold
     - before, schematic
     - +0.08 / +0.20 / -0.08
     - +0.02 / +0.04 / -0.06
     - +0.01 / +0.03 / -0.04
     - +0.04 / +0.06 / -0.04
   * - ff_cold
     - before, extracted
     - +0.33 / +0.88 / -0.38
     - +0.13 / +0.28 / -0.21
     - +0.09 / +0.16 / -0.14
     - +0.10 / +0.15 / -0.10
   * - ff_cold
     - after, schematic
     - -0.03 / -0.08 / -0.05
     - -0.07 / -0.13 / -0.04
     - -0.03 / -0.05 / -0.04
     - +0.05 / +0.07 / -0.05
   * - ff_cold
     - after, extracted
     - -0.02 / -0.06 / -0.12
     - -0.10 / -0.21 / -0.07
     - -0.07 / -0.13 / -0.06
     - +0.04 / +0.05 / -0.07
   * - ff_hot
     - before, schematic
     - +0.28 / +0.73 / -0.17
     - +0.24 / +0.51 / -0.13
     - +0.25 / +0.45 / -0.13
     - +0.25 / +0.39 / -0.14
   * - ff_hot
     - before, extracted
     - +0.53 / +1.51 / -0.47
     - +0.38 / +0.84 / -0.31
     - +0.34 / +0.63 / -0.24
     - +0.37 / +0.61 / -0.25
   * - ff_hot
     - after, schematic
     - +0.15 / +0.39 / -0.10
     - +0.15 / +0.31 / -0.09
     - +0.20 / +0.35 / -0.11
     - +0.25 / +0.38 / -0.15
   * - ff_hot
     - after, extracted
     - +0.20 / +0.56 / -0.17
     - +0.16 / +0.34 / -0.13
     - +0.20 / +0.36 / -0.14
     - +0.28 / +0.46 / -0.19
   * - ff_hot, 3.0 V
     - before, schematic
     - +0.24 / +0.63 / -0.15
     - +0.21 / +0.44 / -0.12
     - +0.23 / +0.40 / -0.11
     - +0.23 / +0.36 / -0.13
   * - ff_hot, 3.0 V
     - before, extracted
     - +0.48 / +1.36 / -0.43
     - +0.34 / +0.74 / -0.28
     - +0.32 / +0.58 / -0.22
     - +0.34 / +0.55 / -0.23
   * - ff_hot, 3.0 V
     - after, schematic
     - +0.12 / +0.32 / -0.08
     - +0.12 / +0.26 / -0.08
     - +0.17 / +0.31 / -0.10
     - +0.24 / +0.36 / -0.14
   * - ff_hot, 3.0 V
     - after, extracted
     - +0.17 / +0.48 / -0.15
     - +0.14 / +0.30 / -0.12
     - +0.18 / +0.33 / -0.12
     - +0.27 / +0.43 / -0.18


The revision halves the worst case: the largest rise-time error on the extracted K1 falls from 1.51
ns (ff_hot, 10 ns edges) to 0.80 ns (ss_cold, 10 ns edges), and the largest lead difference from
0.47 ns to 0.19 ns. At 50 ns edges the lead difference is 0.02 to 0.06 ns at tt, ss_hot and ff_cold,
but 0.104 ns at ss_cold (the positive pulse later) and 0.135 ns at ff_hot (earlier), 0.12 ns at
ff_hot and 3.0 V. The width difference stays above 0.08 ns at most
corners and edges, largest at ss_cold (0.35 ns at 25 ns edges) and ff_hot (0.28 ns at 100 ns
edges), and it grew at ss_cold, where the old coupling of t1 into ibias had offset part of the
input charge. These are listed misses of the pulse_width_difference and pulse_lead_difference rows.
doc/k1.rst (section Response to pulse polarity) gives the three mechanisms behind the figures and
what each contributes.

Followers were not added. ``make followers-study`` runs the pulse bench with the filter nodes
buffered by ideal unity amplifiers and ideal selector switches around the K1 schematic
(signoff/followers_study.toml, benches/study), which is the least that matched followers after the
selectors could leave. The difference then rises to 0.41, 0.37, 0.33 and 0.23 ns at tt, 0.49, 0.44,
0.39 and 0.23 ns at ss_cold and 0.52, 0.48, 0.45 and 0.38 ns at ff_hot for 10, 25, 50 and 100 ns
edges (run of the front-end issue, K1 of commit 5edd839), because the loading effect no longer
offsets K1's own. Followers also
shift the K1 inputs by a gate-source voltage of about 1 V. With nmos followers the inputs sit near
0.55 V, where the offset deck finds no trip point at ss_cold (signoff sim of the offset bench at voff
0.55 V). With pmos followers they sit near 2.55 V, where K1 still trips (52.1 mV at ss_cold, at voff
2.55 V), but a 10 ns pulse would reach above vdd and clip in the follower's current source. What is left of the polarity error after the K1 revision belongs to K1's input charge and to the
shared voff node (doc/k1.rst), and step 6 must take it into its risetime_error budget or remove it.
The bench now prints the rise-time error that each width difference makes, up to 0.80 ns on the
extracted K1 at 10 ns edges, more than the trim step of 0.78 ns.

pulse.delay_N_ns is the time from the end of the edge to the falling K1 output, the largest over
both paths. On the revised K1 it is 41.1 to 97.0 ns over the corners (41.6 to 97.2 ns before), the
largest for 10 ns edges at ss_hot. A 100 ns edge that starts 60 ns after TX ends its pulse 160 + 67.4
= 227.4 ns after TX at worst (ss_hot), inside the 250 ns slot of the sequence (CI run of commit
ac39153).

Line capacitance
----------------

The cin bench drives each line with 1 V at 1 MHz in each of the four selector states and prints the
capacitance from the imaginary part of the line current. It now runs on the whole detector
(doc/detector.rst). On the front end alone it read 0.943 pF at tt for both lines and every state,
0.850 to 1.031 pF over the five corners, against the 2 pF limit of line_capacitance, and the
detector reads the same, so the back end adds nothing at the lines.
The schematic has no bottom-plate capacitance: the kit adds the cap_cmim plates' parasitics only
in extraction. The switch and K1 gate capacitance reach the line only through the filter node,
which R holds near voff at 1 MHz, so by hand the line sees C / (1 + (w C R')^2), where R' is R plus
the impedance of voff (cin.voff_kohm, 13.2 kOhm at tt): 1 pF / (1 + (2 pi 1 MHz x 1 pF x 29.2
kOhm)^2) = 0.967 pF, 2.5% above the bench, because the impedance of voff is taken as resistive.

Bus step
--------

A ground shift of the far node moves a line by 5 V. The bus_step bench moves CANH 5 V up and back and
5 V down and back in 10 ns each. The highest K1 gate lies 0.56 to 0.75 V above vdd and the lowest
0.67 to 0.83 V below vss (0.70 and 0.78 V at tt), one junction drop of the clamps, largest at
ss_cold. voff is pulled down to 0.69 V at tt on the falling step, since the follower sources only
10 uA.

K1 common mode
--------------

The k1_common_mode bench is the offset deck (benches/offset.sp) run at voff of 1.38 and 1.79 V,
outside the 1.411 to 1.756 V that the reference gives over the corners, and at iref of 9.5 and
10.5 uA, the port's tolerance (finding R20). On the revised K1 the threshold stays within 46.0 to
53.7 mV over the five corners and the four combinations, inside the 45 to 55 mV band, and the nominal
offset is 0.00 to 0.17 mV (CI run of commit ac39153).

Area
----

The drawn K1 is 62.15 um by 60.46 um (3,757.6 um2, make layout), within the 4,000 um2 that the plan
allows each K1. The front end is sized to the plan's budget: the two cap_cmim of the differentiators
are 1,328 um2 of plate (budget 1,400), the two rppd 1,110 um2 of body (budget 1,100) and the voff
cap_cmim 1,329 um2 (budget 1,400). With two drawn K1 (7,515.2 um2) and the plan's budget for the rest
(19,000 um2), the detector sums to 26,515.2 um2 against the 30,000 um2 limit (finding R17), against
37,806 um2 with the K1 of commit 5edd839.

CPU time
--------

The front-end benches add 26 runs to the sign-off (five benches at five corners, and the pulse bench
at ff_hot with 3.0 V) and 20 offset runs (k1_common_mode). Since the K1 revision the pulse bench runs
24 slots at reltol 5e-5, about 43 CPU-seconds with the K1 schematic against 26 to 28 for the 16
slots at 1e-4 (by hand), and the bus_step and cin benches took 25 and 13 CPU-seconds with the K1
schematic (by hand, on the front-end commit), before the cin bench moved to the detector.

In the CI run of commit ac39153 on a fresh clone with an empty HOME, the sign-off took 1,498
CPU-seconds (its spec group 1,016, its faults 423), and the whole of .ci/run took 37.8 CPU-minutes
and 665 s of wall time on eight cores, against the plan's 160 CPU-minutes. In the CI run of commit
93ca18d, before the K1 revision, the sign-off took 1,645 CPU-seconds and .ci/run 42.8 CPU-minutes.
