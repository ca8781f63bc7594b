Detector
========

The detector compares each CANH edge with the complementary CANL edge and reports which line has
the higher slew rate (hsr) and which has the longer delay (htd). Its top-level subcircuit
``detector`` (netlist/detector.spice, written by sizer from sizer/templates/detector.spice.j2)
wires the cells that are described in doc/frontend.rst, doc/k1.rst and doc/backend.rst, and the
delay latch below. Every figure on this page is from the detector schematic with the K1 that
sign-off supplies (the extracted K1 in a sign-off run, the K1 schematic with ``--schematic``).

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
0.2 and 1 ns in both directions and both swap states, seen stays low after one pulse and goes high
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
