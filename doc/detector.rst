Detector
========

The detector compares each CANH edge with the complementary CANL edge and reports which line has
the higher slew rate (hsr) and which has the longer delay (htd). Its top-level subcircuit
``detector`` (netlist/detector.spice, written by sizer from sizer/templates/detector.spice.j2)
wires the cells that are described in doc/frontend.rst, doc/k1.rst and doc/backend.rst, and the
delay latch below. Every figure on this page is from the detector schematic with the K1 schematic,
as sign-off supplies it while the detector has no layout, unless a run is named.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - canh, canl
     - analog in
     - bus lines at the driver outputs, 0.4 to 2.7 V
   * - iref
     - analog in
     - 10 uA +- 5% sunk into the detector, switched off outside the block with pd
   * - pd
     - digital in
     - power-down, asserted high
   * - dir
     - digital in
     - transition type of the next edge, high for recessive to dominant
   * - swap
     - digital in
     - exchanges the two measurement paths between the lines
   * - az
     - digital in
     - auto-zero of K2
   * - cmp
     - digital in
     - connects the charge capacitors of the current type to K2
   * - latch
     - digital in
     - K2 regenerates on the rising edge and holds hsr
   * - clear
     - digital in
     - discharges the charge capacitors of the current type
   * - arm
     - digital in
     - resets the fired latches, and so seen
   * - hsr
     - digital out
     - high when CANH has the higher slew rate
   * - htd
     - digital out
     - high when CANH has the longer delay
   * - seen
     - digital out
     - high when both K1 have fired since arm last fell
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

Instances
---------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Instance
     - Cell
     - Nets
   * - Xbias
     - bias_mirror
     - iref in, ib_a and ib_b to the K1, ich_a and ich_b to the charge circuit, ik2 to K2, ivr to
       the reference, isf into voff
   * - Xreference
     - reference
     - holds voff at 1.6 V
   * - Xdifferentiator
     - differentiator
     - canh and canl to the filter nodes chf and clf, both returned to voff
   * - Xselect_a, Xselect_b
     - input_selector
     - path a takes chf with dir, path b takes clf with the complement of dir (dirb, one inverter
       in the top level), both with swap
   * - Xk1_a, Xk1_b
     - k1
     - outputs out_a and out_b, flip tied to vss
   * - Xcharge
     - charge
     - steers ich_a and ich_b with out_a and out_b into the capacitor pairs, caph and capl to K2
   * - Xk2
     - k2
     - compares caph with capl, drives hsr
   * - Xdelay
     - delay_latch
     - takes out_a and out_b, drives htd and seen

Delay latch
-----------

``delay_latch out_a out_b swap arm pd htd seen vdd vss`` follows figure 5.4 of the reference
(Adaptive matching of the slew rates in the CAN bus, section 5). Each K1 output is buffered by one
inverter, and transmission gates controlled by swap route the buffered outputs to the CANH side
(h) and the CANL side (l), so that the swap is undone before the decision. A cross-coupled NAND
pair takes h and l: the output of the side whose pulse starts first falls and holds the other side
high until both pulses have ended. h and l drive nothing but the arbiter, and both arbiter outputs
carry one inverter, because an unequal load shifts the decision point. In a first version the
flip-flop input loaded only qh, and a CANH pulse 40 ps early was read as late.

The clock is the AND of the two pulses, taken from a second pair of inverters and delayed by four
more stages, so that the flip-flop stores the arbiter state about 1.5 ns after the later pulse
start. htd is high when the CANL pulse started first, that is when CANH is late. pd clears the
slave latch and so sets htd low.

Each path has a fired latch, a NOR latch that is held reset while arm is high and set by the level
of its K1 output. A pulse that is still on when arm falls therefore sets its latch, and seen is the
AND of the two latches. All devices are at least 0.6 um (nmos) and 0.5 um (pmos) long, because
every gate sees the full supply.

tests/test_delay_latch.py runs the cell alone with ideal 1 ns pulse edges. htd follows a skew of
0.2 ns in both directions and both swap states (1 ns by hand with the same test), seen stays low after one pulse and goes high
for a pulse that outlasts arm, and pd clears htd. A bisection over the skew places the decision
point at -0.009 ns (tt), -0.009 ns (ss_cold) and -0.016 ns (ff_hot) in both swap states, against
the 0.05 ns that the delay budget gives the dead zone. make test runs the tt case, and the other
two were run by hand with the same test function.

Sequence
--------

The benches drive the detector from sources with the sequence of the plan, in bits of 1 us at
1 Mbit/s. Times are from the start of a bit, which stands for the TX edge as the sequencer sees it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time
     - Action
   * - 825 ns of the bit before
     - dir and swap for the transition
   * - 850 to 900 ns of the bit before
     - arm
   * - 60 ns
     - the bus edge starts (CANH 1.5 to 2.5 V and CANL 1.5 to 0.5 V for recessive to dominant)
   * - 50 to 249.5 ns
     - az, in every bit. It falls 0.5 ns before cmp, because K2 releases its inputs one buffer
       after az
   * - 250 to 300 ns
     - cmp, only after the second measurement of a pair, with latch low
   * - 300 ns
     - latch rises, hsr is valid 50 ns later. htd and seen are read
   * - 350 to 800 ns
     - clear, only after the second measurement of a pair

A pair is recessive to dominant with swap low, dominant to recessive with swap low, and the same
two transitions with swap high. The recessive-to-dominant pair is compared and cleared in the third
bit and the other pair in the fourth.

Operating point and start-up
----------------------------

The idle capacitor pair of the charge circuit, the K2 inputs between auto-zero phases and, with pd
asserted, the bias nodes have no dc path. ngspice cannot find the operating point of the detector
alone (gmin stepping, source stepping and its transient fallback all fail), so every detector
bench sets ``option rshunt=1e12``. The shunt moves a 1 pF capacitor at 1.7 V by 1.7 uV per us and
draws about 1 nA in all at 3.3 V, which is below every figure read here. The supply bench holds
the four capacitors cleared with ``.ic`` instead, where the operating point converges by gmin
stepping.

The detector needs about 3 us after the start of a run to settle. In the 34-transition run of the
settings study the first pair, read 1 us after pd was released, differed from the identical later
pairs by 3.3 mV (0.17 ns of rise-time error at 50 ns edges) and its leading-edge difference by
0.22 ns. The same pair started at 4 us read -1.478 mV against -1.477 mV of the later pairs, and
the 3 us of idle time cost 8 CPU-seconds (the study deck of benches/study/settings.py cut to one
pair, at reltol 1e-5 with a 5 ns maximum step and KLU, run by hand). The risetime and
decision benches therefore start their first measured bit at 4 us.

Measured figures
----------------

Unless a run is named, the figures below are from ``signoff run signoff/detector.toml`` in the CI
run of commit c219b38 on a fresh clone. While the detector has no layout, sign-off simulates its
benches on the schematics of every cell, the K1 schematic included, and judges the rows of the
detector as their items ROW/schematic. The study of the transient settings used the extracted K1.

Rise-time error
~~~~~~~~~~~~~~~

benches/risetime.sp runs three pairs from 4 us: equal edges of {edge}, CANH 1 ns slower in both
transition types, and equal rise times with CANH swinging 1.05 V against 1.00 V of CANL. It reads
the four capacitors at 55 ns and 249 ns of every bit and checks that each pair starts cleared,
that each bit charges its own pair and leaves the other alone, that no K1 pulse is still on at
249 ns, and that the slope is positive. error_ns is the difference CANH minus CANL after the equal
pair over the slope of its transition type, positive when the detector reads CANH as the slower
line. slope_mv_ns is the mean slope of both types, and swing_ns_pct the change of error_ns from
the equal pair to the swing pair over 5%.

.. list-table:: error_ns (recessive to dominant, dominant to recessive), slope_mv_ns and swing_ns_pct
   :header-rows: 1
   :widths: 12 10 26 16 26

   * - Corner
     - Edge (ns)
     - error_ns
     - slope (mV/ns)
     - swing_ns_pct
   * - tt
     - 10
     - -1.146 / 1.148
     - 1.038
     - 4.28 / 4.27
   * - tt
     - 25
     - -0.933 / 0.935
     - 1.538
     - 2.94 / 2.95
   * - tt
     - 50
     - -0.519 / 0.536
     - 1.854
     - 2.46 / 2.54
   * - tt
     - 100
     - 0.081 / -0.080
     - 2.538
     - 1.87 / 1.89
   * - ss_hot
     - 10
     - -1.317 / 1.284
     - 0.324
     - 13.75 / 13.20
   * - ss_hot
     - 25
     - -0.320 / 0.330
     - 0.905
     - 4.91 / 5.00
   * - ss_hot
     - 50
     - 0.210 / -0.206
     - 1.224
     - 3.78 / 3.82
   * - ss_hot
     - 100
     - 0.594 / -0.589
     - 1.858
     - 2.62 / 2.61
   * - ff_cold
     - 10
     - -0.375 / 0.366
     - 1.003
     - 3.94 / 3.85
   * - ff_cold
     - 25
     - -0.514 / 0.511
     - 1.528
     - 2.64 / 2.62
   * - ff_cold
     - 50
     - -0.147 / 0.150
     - 1.993
     - 2.07 / 2.11
   * - ff_cold
     - 100
     - 0.200 / -0.199
     - 3.094
     - 1.47 / 1.47
   * - ss_cold
     - 10
     - -2.194 / 2.215
     - 1.311
     - 3.56 / 3.61
   * - ss_cold
     - 25
     - -1.682 / 1.674
     - 1.791
     - 2.66 / 2.67
   * - ss_cold
     - 50
     - -1.336 / 1.366
     - 2.028
     - 2.35 / 2.44
   * - ss_cold
     - 100
     - -0.383 / 0.383
     - 2.410
     - 2.04 / 2.08

The row risetime_error (+-1 ns) is met at tt and ss_hot from 25 ns edges on, at ff_cold at every
edge, and at ss_cold only at 100 ns edges. These are the K1 schematic's figures at the row's four
sign-off corners, which leave out ff_hot. Its item risetime_error/schematic therefore stays in
signoff/pending with these figures. With the extracted K1 the pair bench also misses at tt with
25 ns edges (-1.17 / 1.21 ns) and at ff_hot at every edge, from 17.9 / -10.6 ns at 10 ns edges
to 1.45 / -1.39 ns at 100 ns (CI run of commit a9faf1b, doc/backend.rst, section Accumulated
pair). At ff_hot with 10 and 25 ns edges hsr therefore names CANH as the faster line in a
dominant-to-recessive pair in which CANH is 2 ns slower, because the difference for equal edges
there (-10.6 and -2.32 ns) outweighs the 2 ns. That case follows from the pair bench's figures
and was not run on the detector.

The two transition types read equal and opposite errors everywhere, so the error is a difference
between the responses to the positive and the negative pulse, which the swap cannot cancel
(doc/backend.rst). Two parts of it are measured on their own:

- The pulse polarity. The pulse bench reads the rise-time error of the CANH/CANL width difference
  through one path (pulse.risetime_error_N_ns, same CI run, front end with the extracted K1):
  -0.24 / 0.25 ns at tt at 10 and 50 ns edges, -0.34 / 0.35 ns at 25 ns, -0.61 / 0.62 ns at
  ss_cold and 50 ns and -0.78 / 0.80 ns at ss_cold and 10 ns. At tt and ss_cold it has the sign
  of the detector's error and about half its size at 50 ns edges, and at ss_hot it is small
  (-0.02 / 0.03 ns at 50 ns) where the detector reads 0.21 / -0.21 ns. The rest comes through the
  voff node, which carries C dVSYM/dt of the slower line and shifts both pulses (doc/backend.rst).
- K2. benches/risetime_search.sp searches, at tt and 50 ns edges, the extra CANH rise time at
  which hsr changes, by bisection over +-0.8 ns in five pair runs (+-1.6 ns and six runs in the CI
  run named above), for both transition types at
  once. It reads 0.525 and -0.525 ns (each +-0.025 ns) against -error_ns of 0.519 and -0.536 ns,
  so K2's residual offset and kickback add less than 0.025 ns, as its 0.095 mV sigma at 1.85 mV/ns
  (0.05 ns) leads one to expect.

The slope is predicted by sizer from the charge current, K1's width slope and the voff share
(doc/sizer.rst), and make compare holds it against slope_mv_ns at tt, ss_hot and ff_cold at 10,
50 and 100 ns edges. On this run it is within 20% at tt and ss_hot at 50 and 100 ns (ratios 1.07
to 1.13) and misses at 10 ns edges (1.29 at tt, 2.52 at ss_hot, 1.57 at ff_cold) and at ff_cold at
50 and 100 ns (1.23 and 1.22), so the comparison stays pending under
unbuilt:proof:slope_prediction.

The swing case reads 2.46 / 2.54 ns per 1% at tt and 50 ns edges and up to 13.8 ns per 1% at
ss_hot and 10 ns, where the slope is only 0.32 mV/ns. The plan's 0.28 ns per 1% assumed its slope
of 6.7 mV/ns. A 5% larger CANH pulse acts as a 2.4 mV lower threshold on it, which the plan's
0.57 ns per mV turns into 0.27 ns per 1%, or 0.9 ns per 1% at the measured slope. The bench reads
about 2.7 times that. The swing also leaves a step of 50 mV in VSYM, whose current into voff moves
both pulses, and that share was not separated. The driver's 0.5% swing budget is worth 1.2 to 1.3
ns at tt and 50 ns edges on this detector, against the 0.14 ns that the error budget gives it.

Supply current
~~~~~~~~~~~~~~

benches/supply.sp runs one pair of four bits from 500 ns with 50 ns edges and takes the mean
current from vdd and into iref over the third and fourth bit (a recessive-to-dominant and a
dominant-to-recessive bit, each with cmp, latch and clear). pd is then asserted together with the
outside reference switched off, and ipd_ua is the mean from 1.5 to 2 us after pd.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - idd_ua
     - prediction (uA)
     - ipd_ua
     - iref in pd (uA)
   * - tt
     - 244.83
     - 242.6
     - 0.0046
     - 0
   * - ss_hot
     - 244.20
     - 242.3
     - 0.0097
     - 0
   * - ff_cold
     - 247.53
     - 243.8
     - 0.0037
     - 0
   * - ff_hot
     - 248.92
     - 242.5
     - 0.0227
     - 0

The prediction is the sum of the bias plan's block currents (sizer/current.py, doc/sizer.rst):
the bias mirror 30 uA with iref, the voff resistor and follower 2 x 10 uA, two K1 145.2 uA, two
charge currents 12 uA, K2 32 uA and 3.2 uA of logic at tt. A hand run at tt with the supply of
each instance split (supply bench deck, by hand) read the bias mirror 82.26 uA (its own 20.05 uA
and the seven outputs), each K1 63.87 uA plus its 10 uA bias, K2 23.15 uA, the delay latch 1.10
uA, the charge circuit 0.17 uA, the selectors 0.14 uA and the dir inverter 0.02 uA, 244.58 uA in
all. detector_current is met on the schematic with 151 uA to spare. The pd current still falls at
2 us after pd (4.65, 1.97 and 1.25 nA in windows that end 2, 4 and 6 us after pd at
tt, by hand), so ipd_ua reads a little
high. It is leakage well below the 1 uA of powerdown_current.

Line capacitance
~~~~~~~~~~~~~~~~

benches/cin.sp drives each line with 1 V at 1 MHz in every dir and swap state and prints line_pf
from the imaginary part of the line current, eight values, and voff_kohm, the impedance of voff.
Each line reads 0.943 pF at tt, 1.003 pF at ss_hot, 0.867 pF at ff_cold, 1.031 pF at ss_cold and
0.850 pF at ff_hot, the same in every state within 0.02 fF, against the 2 pF of line_capacitance.
By hand the line sees the differentiator capacitor in series with R and the impedance of voff,
C / (1 + (w C (R + Zvoff))^2) = 1 pF / (1 + (2 pi 1 MHz x 1 pF x 29.2 kOhm)^2) = 0.967 pF at tt,
2.5% above the bench, because Zvoff (13.18 kOhm) is taken as resistive. The figures equal those of
the front end alone, so the charge circuit, K2 and the delay latch add nothing at the lines.

Delay decision
~~~~~~~~~~~~~~

benches/decision.sp runs 35 bits from 4 us and prints pass (1) or fail (0) for each case, their
count of failures (cases_failed) and the htd decision point of each transition type. Bits 0 to
23 start the CANH edge 0.2, 0.4 and 1 ns late and early against CANL in both swap states and both
transition types, with the expected htd alternating from bit to bit so that an htd that stops
updating is caught. Bits 24 to 31 are two pairs with CANH 1 ns faster and 1 ns slower in rise
time and no skew, for hsr. In bits 32 and 33 CANL makes no edge, once with each path on CANL,
and seen must stay low. In bit 34 both edges start 135 ns early, so that both K1 pulses are on
when arm falls, and seen must be high. The decision point is found by bisection on the skew of
bits 0 and 1 over +-0.32 ns in five further runs, each from its own start-up, to 0.02 ns. A point
outside +-0.3 ns is not printed, which is stricter than the row's one delay step. Sign-off runs
the decision at tt with 50 ns edges only, because a run costs about 15 CPU-minutes. The 10 ns
figures below are from the CI run of commit c219b38, which still ran both edges.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Edge
     - Failed cases
     - Decision point rd (ns)
     - Decision point dr (ns)
   * - 50 ns
     - none of 31
     - 0.03
     - -0.05
   * - 10 ns
     - 4 of 31: hsr_dr_canh_faster, hsr_rd_canh_slower, seen_low_path_b_off, seen_low_path_a_off
     - 0.03
     - -0.05

The decision point follows from the leading-edge difference at the arbiter and the latch's own
dead zone. In the settings study (extracted K1, tt) the CANH pulse starts 0.050 ns before the CANL
pulse for recessive to dominant and 0.050 ns after it for dominant to recessive at 50 ns edges,
and the latch turns htd high once CANH starts more than -0.009 ns after CANL. The point is then
0.050 - 0.009 = 0.041 ns (rd) and -0.050 - 0.009 = -0.059 ns (dr), against the bench's 0.03 and
-0.05 ns, each the middle of a 0.02 ns bracket. Both lie within one delay step (0.390625 ns), and
the leading-edge polarity (0.05 ns at 50 ns edges) stays within its 0.1 ns share of the delay
budget on this detector at tt. The K1 delay mismatch, which changes sign with the swap, needs
mismatch samples and was not run.

The four cases that fail at 10 ns edges are design findings, listed misses of the stretch row
decision_cases_failed:

- seen: with only CANH moving, voff rises by about 150 mV at 10 ns edges, and the selector hands
  that step to the K1 of the silent line, which fires for about 25 ns (its input reaches 88 mV
  against the 50 mV threshold, by hand). seen is then high without the second edge. At 50 ns
  edges voff rises 128 mV and the silent input peaks at 43.5 mV, 6.5 mV short of the threshold.
- hsr: at 10 ns edges hsr reads high after every recessive-to-dominant compare and low after every
  dominant-to-recessive one, whichever line is faster, because the pair difference for equal
  edges (-1.15 and 1.15 ns of rise time at tt, above) exceeds the 1 ns of the case.

A delay skew also moves the slew decision. A hand run with CANH 1 ns late read a pair difference
3.4 mV higher in both transition types (CANH late reads as faster), the same as 1.8 ns of rise time
at 1.85 mV/ns. The slew and delay loops of the plan therefore interact, and the loop testbench
must show that they settle together.

Transient settings
------------------

A detector transient is expensive, and every timing figure must hold with settings shown to agree
within 0.02 ns with a tighter run. benches/study/settings.py writes one deck of 34 transitions at
1 Mbit/s at tt with the sequence and ideal edges (two pairs with equal 50 ns edges, two with CANH
1 ns slower, the same at 10 ns, and two more transitions) on the extracted K1, and runs it at each
setting (make settings-study). It reads error_ns of each pair as the risetime bench does, and the
leading-edge difference of every transition at the delay latch's arbiter inputs (h against l),
from which the htd decision point follows. The reference is reltol 1e-6 with a 0.25 ns maximum
step. The table gives the largest distance of any error_ns and any leading-edge difference from
the reference (runs of benches/study/settings.py by hand).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 24 12 12 12

   * - Setting
     - reltol
     - tmax (ns)
     - Method
     - CPU-s
     - error_ns off (ns)
     - lead off (ns)
   * - tight
     - 1e-06
     - 0.25
     - trap
     - 2747
     - 0.0000
     - 0.0000
   * - r5_t1
     - 1e-05
     - 1
     - trap
     - 1002
     - 0.0174
     - 0.0006
   * - r5_t2
     - 1e-05
     - 2
     - trap
     - 906
     - 0.0189
     - 0.0006
   * - r5_t5
     - 1e-05
     - 5
     - trap
     - 820
     - 0.0191
     - 0.0008
   * - r5_t10
     - 1e-05
     - 10
     - trap
     - 848
     - 0.0196
     - 0.0012
   * - r5_t5_klu
     - 1e-05
     - 5
     - trap klu
     - 738
     - 0.0188
     - 0.0008
   * - r5_w05
     - 1e-05
     - 10
     - trap window 0.5 ns
     - 1461
     - 0.0082
     - 0.0003
   * - r25_t5
     - 2.5e-05
     - 5
     - trap
     - 675
     - 0.0385
     - 0.0012
   * - r5_c13
     - 1e-05
     - 5
     - trap klu chgtol=1e-13
     - 339
     - 0.0860
     - 0.0019
   * - r5_c13_tr15
     - 1e-05
     - 5
     - trap klu chgtol=1e-13 trtol=15
     - stopped
     - timestep too small
     - -
   * - r2_c13_tr15
     - 2e-05
     - 5
     - trap klu chgtol=1e-13 trtol=15
     - stopped
     - timestep too small
     - -
   * - r4_t1
     - 0.0001
     - 1
     - trap
     - stopped
     - timestep too small
     - -
   * - r4_gear
     - 0.0001
     - 1
     - gear
     - 767
     - 0.1156
     - 0.0073

The runs of tight, r5_t2, r5_t5 and r4_gear used an earlier delay latch, whose arbiter outputs
carried unequal loads. The reference and r5_t5_klu were run again on the netlists of this page and
read the same error_ns and leading-edge differences within 0.0002 ns (2,819 and 773 CPU-seconds).

KLU gives the same figures as ngspice's default solver within 2 ps and costs 10% less. The
maximum step hardly matters between 1 and 10 ns at reltol 1e-5, because the cost sits in the
edges, where the tolerance sets the step. A maximum step held at 0.5 ns only inside the edge
windows (a breakpoint source with corners every 0.5 ns from 50 to 260 ns of each bit) is the most
accurate of the cheap settings but costs twice as much, because every breakpoint restarts the step
control. Relaxing chgtol to 1e-13 halves the cost but moves error_ns at 10 ns edges by 0.09 ns, and
trtol 15 stops the run. reltol 2.5e-5 is 0.038 ns off, and reltol 1e-4 stops at the first 10 ns
edge with "timestep too small" (1 ns maximum step) or is 0.12 ns off (gear). The error_ns at 10 ns
edges of the recessive-to-dominant type sets the limit in every case.

Every detector bench therefore runs at reltol 1e-5 with a 5 ns maximum step and KLU
(``option reltol=1e-5 klu`` and the maximum step in the tran line). At tt this costs 21.7
CPU-seconds per transition with the extracted K1, and error_ns stays within 0.0188 ns of the
reference, a narrow margin that the 10 ns recessive-to-dominant case sets. The runs shared the
machine with other simulations, so their CPU times carry some tens of percent of spread.

Cost
----

In the CI run of commit c219b38 a risetime run took 239 to 265 CPU-seconds (twelve bits and the
4 us start), the hsr search 540, a supply run 97 to 122, a cin run 19 to 26 and a decision run 912
to 940 CPU-seconds, each with the K1 schematic at the setting above. A transition of the
detector thus costs about 20 CPU-seconds, against the 6 that the plan's budget assumed from the
front end alone. The detector benches add about 115 CPU-minutes to CI: 16 risetime runs (67), two
decision runs (31), the search (9), and supply and cin (8). That CI run took 168.6
CPU-minutes against the 160 of the plan. To stay within them, the decision bench now runs in
sign-off at 50 ns edges only, the hsr search takes five pair runs over +-0.8 ns in place of six
over +-1.6 ns, the pair bench left the sign-off run (make pair), and the delay latch's cell test
runs the 0.2 ns skews and the dead-zone bisection at tt only.
