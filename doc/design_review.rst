Design review
=============

The findings of the plan review (R1 to R15), the cases of the second review (D1 to D3), the
findings of the review after K1 (R16 to R20) and those of the review after the front end (R21 to
R25) are tracked here. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. Where that test or run belongs to a block
that is not built yet, the step of the plan that will bring it is named, and the item stays in
signoff/pending until then.

The steps are those of the plan: 1 K1, 2 sizing library, 3 front end, 4 K1 revision, 5 charge
circuit and K2, 6 delay latch and detector schematic, 7 driver and timed loop run, 8 sequencer and
trim algorithm, 9 loop, lock point and emission testbenches, 10 detector layout, 11 power-down,
views and datasheet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The delay counters run away when htd is used with the sense of hsr. A CANH edge 1 ns late at
       tt grows to a 51 ns gap after 16 decisions, because a higher delay code makes the edge
       earlier.
     - high
     - The delay counters take the complement of htd.
     - Step 8: Icarus test that one decision shrinks a gap of either sign for slew and delay and
       both transition types. Step 9: loop_error at all seven corners. Not built yet.
   * - R2
     - Unequal dominant swings move the lock point, since a pulse width at a fixed threshold
       measures slope. At sf 1.030 V against 0.986 V gives 1.6 trim steps of error.
     - high
     - The driver holds the swings within 1% at every corner. The sensitivity (0.28 ns per 1%) is
       in the budget and will be in the datasheet.
     - The risetime bench's case with CANH swinging 1.05 V against 1.00 V of CANL
       (swing_sensitivity row, risetime.swing_ns_pct). On the schematic at tt it reads 2.46 to
       2.55 ns per 1% at 50 ns edges and 4.27 to 4.28 ns at 10 ns (signoff sim by hand,
       doc/detector.rst), nine to fifteen times the plan's 0.28 ns, because the pair slope is a
       third of the plan's. Step 9: the loop bench prints the swing mismatch. Not built yet.
   * - R3
     - dir and swap switched after the bus edge had begun, because TX reaches the sequencer 50 to
       75 ns late, so htd was decided by the selector skew.
     - medium
     - dir and swap are set in the idle slot before the transition.
     - Step 8: sequencer test that dir and swap never change within 900 ns after a TX edge.
       Step 9: loop bench with TX asynchronous to the sequencer clock. Not built yet.
   * - R4
     - Charge left on the capacitors after reset or pd sends the first slew decision the wrong way
       (0.1 V equals 6.4 ns of rise time).
     - medium
     - Both pairs are cleared at reset and at pd release, and the pair bookkeeping restarts with
       swap 0.
     - Step 5: the charge circuit holds both pairs cleared while pd is asserted (tests/test_charge.py,
       and the charge bench starts from pd). Steps 8 and 9: sequencer test of clear after pd, loop
       bench started with charged capacitors. Not built yet.
   * - R5
     - The emission comparison included the acquisition, where the 16-code first step makes the
       trimmed spectrum worse.
     - medium
     - FFT over transitions 33 to 48 of a 48-transition run, least difference over 1 to 300 MHz.
     - Step 9: emission bench and a hand check of the FFT of a trapezoid pair. Not built yet.
   * - R6
     - The filter tau sensitivity was four times too low (0.64 ns per 1% of tau at 50 ns edges).
       A 16 kOhm rppd at w 1 um matches to 0.32% and alone gives 0.21 ns.
     - high
     - rppd at w 3 um.
     - tests/test_tau_sensitivity.py: the sizer's sensitivity (0.64 ns per 1% at 50 ns edges,
       0.95 ns at 10 ns) against ngspice transients within 2%, and the rppd pair mismatch from the
       kit (0.32% at w 1 um, 0.097% at w 3 um). The differentiator's rppd is drawn at w 3 um,
       184.985 um long, derived by sizer from tau and C (netlist/differentiator.spice,
       doc/frontend.rst). Step 9: lock point rows under mismatch. Not built yet.
   * - R7
     - One loop run takes far more than the planned CPU time (170 s for 300 devices over 32 us),
       so CI could not end within 60 minutes on two cores.
     - high
     - A loop run is timed on the detector schematic before the loop bench is built, and CI is
       held to 105 CPU-minutes, 160 since finding R21.
     - Step 7: timed loop run. The CI wall time of this step is in the closing note of each
       landing.
   * - R8
     - Twenty samples cannot show 95% yield, and a 30-sample sigma reads up to 1.28 times low at
       95% confidence.
     - high
     - K1 is sized for 1.5 mV of offset sigma (doc/k1.rst), against the limit of 2.0 mV. make
       mc-full reports the Clopper-Pearson bound from 200 samples.
     - Step 1: the K1 sizing (predicted 1.30 mV) and the k1_offset_sigma and k1_offset_3sigma
       rows at four corners with 30 samples each (CI run of commit 3379ea5, 1.31 to 1.36 mV, and
       1.23 to 1.32 mV on the revised K1 in the CI run of commit ac39153).
       Step 9: mc-full and tests of the bound at 4 and 5 failures of 200. Not built yet.
   * - R9
     - The swap cancels only the difference of the two K1 thresholds. Their common part moves the
       lock point where the CANH and CANL edges differ in shape (+-5 mV gives +-0.39 ns).
     - medium
     - The threshold is held to 50 mV +- 10%.
     - Step 1: k1_threshold row at four corners (signoff run, stretch). Step 9: lock point rows at
       sf and fs. Not built yet.
   * - R10
     - The trim search does not always end in the one-step dither (25 to 32% of searches end with
       a step of 2 or more).
     - medium
     - error_steps is taken on two frozen transitions after the 32nd, and the step doubles after
       four decisions of one sign.
     - Steps 8 and 9: Icarus test of the end state for the native mismatch at every corner, and
       loop_error. Not built yet.
   * - R11
     - Two threshold voltages from two mirror outputs differ by 2% sigma, which gives 0.57 ns of
       lock error that the swap cannot cancel.
     - high
     - Each K1 carries its own designed threshold, an offset current in one first-stage load, and
       compares its filter node with voff directly.
     - Step 1: offset bench in both polarities and both threshold states, and the k1_threshold row
       (signoff run). Step 9: lock point rows. Not built yet.
   * - R12
     - Edges that the node does not make alone (acknowledge slot, lost arbitration, idle bus) are
       measured as its own.
     - high
     - enable input from the protocol controller, seen output, pairs within 20 us, otherwise both
       updates skipped and the pair cleared.
     - Step 5: charge bench, change of a held pair difference over 20 us (charge_hold_change
       row, doc/backend.rst). Step 8: sequencer tests for a missing edge, a disabled measurement and
       a late second measurement. Step 9: loop bench with a stuck bus. Not built yet.
   * - R13
     - 12 uA into 1 pF accumulates 2.70 V at 100 ns edges, past the headroom of the cascoded
       source at ss and -40 C.
     - medium
     - 6 uA per 1 pF, so a pair ends at 1.35 V.
     - Step 5: charge bench, charge per ns of width (charge_slope) and its loss at the top of the
       range (charge_top_loss) at five corners, and sizer compare of the charge slope within 20%
       at tt, ss_hot and ff_cold (doc/backend.rst). Step 6: capacitor_slope row at 100 ns edges and
       ss_cold. Not built yet.
   * - R14
     - loop_yield had no Monte Carlo at ss_cold, and sf and fs only a nominal run.
     - medium
     - loop_yield at tt, ss_cold and ff_hot, loop_error at all seven corners, lock point under
       mismatch at tt, sf and fs.
     - Step 9: loop_yield, loop_error and lock point rows. Not built yet.
   * - R15
     - The power-down current counted the 10 uA reference, because pd pulled the iref diode gate
       to vss while the reference still flowed.
     - medium
     - The reference outside the block is switched off by pd, so the pin carries no current. K1
       pulls its ibias pin and its mirror gates to vss under pd, which is only correct with that
       reference switched off.
     - The supply bench switches the outside reference off with pd and prints the iref pin
       current in pd (iref_pd_ua, 0 at every corner run) beside ipd_ua (4.7 nA at tt and 22 nA at
       ff_hot on the schematic, by hand, doc/detector.rst). Step 10: powerdown_current row on the
       extracted detector. Not built yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The mean of the two polarity trip points of K1 cancels the offset together with the
       threshold. With a threshold T and an offset O, the signal on the positive input trips at
       T + O and the signal on the negative input at -(T + O), so the mean is zero for every K1.
       The offset rows would pass for any mismatch, and k1_half_width could not be caught.
     - high
     - K1 has a test input, flip, that moves the threshold current to the other first-stage load,
       so K1 trips at V+ - V- = T + O with flip low and at -T + O with flip high. The offset bench
       reads V+ - V- at the trip in both flip states and both polarities. vos_mv is the mean of
       the four readings (O) and threshold_mv is half the difference between the flip states (T).
       flip is tied low in the detector.
     - Step 1: offset bench in the signoff run, and fault k1_half_width, which must fail
       k1_offset_3sigma. A schematic run with XM1 at half width read vos_mv of 91 to 97 mV at tt
       (signoff sim offset --schematic --corner tt --samples 30).
   * - D2
     - seen stays high from an earlier transition, because the fired latches are reset only by
       clear, which comes after the second measurement of a pair. A missing edge in the next
       measurement is then accepted, and an old htd moves the delay code.
     - medium
     - The two fired latches are reset before every edge, once dir and swap have settled, by a
       signal separate from clear. The sequencer checks seen after each measurement and drops the
       pair where either fails.
     - The delay latch has a fired latch per path, set by the level of its K1 output and held
       reset while arm is high, and seen is their AND (doc/detector.rst). tests/test_delay_latch.py
       shows seen low after one pulse and high for a pulse that outlasts arm, and the decision
       bench holds both cases on the detector at 50 ns edges. At 10 ns edges the silent path's K1
       fires from the voff bounce, so seen reads high without the second edge (decision bench at
       10 ns in the CI run of commit c219b38, now run by hand), a listed miss. Step 8: the sequencer's Icarus test of a missing pulse after a measurement that
       fired both paths. Not built yet.
   * - D3
     - The K1 threshold is an offset current over the gm of the input pair. The case expected a
       fixed tail current to let gm fall by 1.5 times from -40 to 125 C, and the threshold to run
       from 40 to 60 mV.
     - medium
     - None needed for this K1. Its threshold current and its tail current are copies of the same
       10 uA reference, and the input pair runs in moderate inversion. The extracted K1 read 46.8
       to 52.4 mV over tt, ss_hot, ff_cold and ss_cold (46.7 to 52.3 mV after the K1 revision,
       CI run of commit ac39153), and 2.1 mV apart between -40 and 125 C at
       ss (signoff run in CI, doc/k1.rst). The detector's bias mirror must feed K1 with copies of
       the fixed reference, so the condition under which the threshold was signed off stays true.
     - Step 1: k1_threshold row at tt, ss_hot, ff_cold and ss_cold on the extracted K1 (signoff
       run, figures in doc/k1.rst). The bias mirror sources 10.01 to 10.09 uA into each K1's
       ibias pin over the front-end corners and VDD 3.0 and 3.6 V, a cascoded copy of iref as in
       the offset bench (bias bench, doc/frontend.rst).

Findings of the review after K1
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A positive pulse turns a K1 input device on and a negative pulse turns one off, so the
       input pair loads the CANL filter node with up to 175 fF more charge than the CANH node. The
       CANL pulse is about 1.6 ns wider at 50 ns edges, and the swap cannot cancel it.
     - high
     - A polarity row in the error budget. Where the width difference through one path exceeds
       0.2 ns, each path gets matched source followers after its selector.
     - The pulse bench in sign-off at tt, ss_cold, ss_hot, ff_cold and ff_hot and at ff_hot with
       3.0 V, rows pulse_width_difference_10 to _100 at 0.08 ns since finding R22
       (doc/frontend.rst). The difference is not 1.6 ns, because the charge that the two filter
       nodes keep returns through the shared voff node and offsets most of it (make polarity-study,
       doc/k1.rst). With the revised K1 it is 0.01 to 0.35 ns on the extracted K1, a listed miss.
       make followers-study shows that ideally buffered filter nodes raise it to 0.41 to 0.52 ns at
       10 ns edges on the K1 of commit 5edd839, so no followers were added. Step 5: the pair bench
       shows what reaches the capacitors. The same voff node takes about two thirds of a one-line
       width change out of the pair difference, so the difference for equal edges reads 0.8 ns of
       rise time at 50 ns edges at tt, 1.7 ns at ss_cold and up to 18 ns at 10 ns edges at ff_hot
       (rows pair_difference_10 to _100, doc/backend.rst). Step 6: risetime_error, which sign-off
       runs on the K1 schematic at tt, ss_hot, ff_cold and ss_cold. With the extracted K1 the pair
       bench also misses at tt with 25 ns edges and at ff_hot at every edge (doc/detector.rst).
   * - R17
     - Two K1 as drawn take far more than the 2,000 um2 first budgeted, and the detector would
       exceed the 30,000 um2 limit.
     - high
     - Area budget with the drawn K1. Each K1 must reach 4,000 um2 before the detector is laid
       out.
     - make layout prints the K1 size and area at every landing, 62.15 um x 60.46 um (3,757.6 um2)
       with the tie XLEFT beside XMCD, against 9,403 um2 before the K1 revision, and tests/test_layout.py holds it to
       4,000 um2. Two drawn K1 and the plan's budget for the rest sum to 26,515.2 um2 against
       30,000 um2 (doc/frontend.rst, section Area). Step 10: area row. Not built yet.
   * - R18
     - At 5 CPU-seconds an offset run, the offset rows and their fault run alone take 20
       CPU-minutes of the CI budget.
     - high
     - Offset run at most 2 CPU-seconds with the full +-0.4 V range, every fault priced, CI
       held to 105 CPU-minutes.
     - CPU time of the offset run before and after the bench change (doc/k1.rst, section Offset
       bench). .ci/run prints the CPU time of each step, of each sign-off group and in total. The
       2 CPU-seconds are not reached (doc/k1.rst).
   * - R19
     - A 100-sample Monte Carlo of the offset prediction in CI breaks the rule of 20 to 60
       fixed-seed runs in CI.
     - high
     - 60 samples at tt in CI with their +-18% band, 200 samples in make mc-full.
     - make compare in .ci/run: the offset prediction against 60 samples at tt, with the band of
       -15% to +22% printed beside it (doc/sizer.rst). make mc-full, outside CI: 200 samples at
       tt, ss_hot and ff_cold, each corner with a seed of its own, 0.942 to 0.997 of the simulated
       sigma with the mended load term (doc/sizer.rst).
   * - R20
     - The threshold follows iref as its square root, so an iref 8% low or 12% high takes it out
       of 45 to 55 mV, while every bench feeds an ideal 10 uA.
     - low
     - iref is specified as 10 uA +- 5%, and K1's threshold is run at both ends.
     - The k1_common_mode bench in sign-off (the offset deck at iref of 9.5 and 10.5 uA and voff
       of 1.38 and 1.79 V, five corners): the threshold stays within 46.0 to 53.7 mV on the revised K1
       (doc/frontend.rst).

Findings of the review after the front end
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - A loop run was priced at 25 CPU-seconds, but 34 transitions of the front end with both
       extracted K1 took 195 to 232 CPU-seconds, so 60 full loop runs for loop_yield would need
       some 150 CPU-minutes before the back end is added.
     - high
     - Two layers: the full loop for loop_error, its fault and mc-full, and a calibrated loop for
       loop_yield in CI. Transient settings fixed by a cost-and-accuracy study. CI held to 160
       CPU-minutes.
     - .ci/run prints the CPU time of each step and its total against 160 CPU-minutes (37.8 in the
       CI run of commit ac39153). The pulse
       bench's settings were compared with a run at reltol 1e-5 and 0.1 ns steps, and reltol was
       tightened to 5e-5 (doc/frontend.rst, section Pulses). Step 6: timed 34-transition run and
       settings study on the detector schematic: benches/study/settings.py, 34 transitions with
       the extracted K1 at twelve settings (doc/detector.rst, section Transient settings). Every
       detector bench runs at the cheapest setting within 0.02 ns of the reference, reltol 1e-5
       with a 5 ns maximum step and KLU, 21.7 CPU-seconds per transition at tt. Step 9:
       calibrated against full loop in CI. Not built yet.
   * - R22
     - The slew budget did not close: 0.2 ns of polarity width allowed at ff_hot gives 0.79 ns of
       systematic error, a whole trim step.
     - high
     - Systematic parts at most 0.45 ns, with the polarity width difference at most 0.08 ns at
       every corner and edge, ff_hot at 3.0 V included.
     - The pulse bench rows pulse_width_difference_10 to _100 at 0.08 ns at five corners and the
       rows ending in _3v0 at ff_hot and 3.0 V, with the rise-time error of each difference
       (pulse_risetime_error rows). On the revised K1 the difference is 0.01 to 0.35 ns and the
       rise-time error up to 0.80 ns (extracted), listed misses (doc/frontend.rst, doc/k1.rst).
       Step 6: swing_sensitivity row. Step 7: driver swing bench. Not built yet.
   * - R23
     - The polarity also moves the front of the K1 output, by 0.13 to 0.24 ns at 50 ns edges,
       which moves the delay lock point by 0.34 to 0.57 delay steps.
     - high
     - Leading-edge difference at most 0.1 ns at 50 ns edges, latch dead zone 0.05 ns, K1 delay
       mismatch 0.15 ns sigma.
     - The pulse bench rows pulse_lead_difference_10 to _100, the 50 ns row at 0.1 ns. On the
       revised K1 the 50 ns figure is 0.02 to 0.135 ns (extracted), against 0.03 to 0.24 ns
       before, and misses at ss_cold (0.104 ns) and ff_hot (0.135 ns). The decision bench
       prints the htd decision point of each transition type (rows decision_point_rd and
       decision_point_dr against one delay step, at 50 ns edges in sign-off): 0.03 and -0.05 ns
       at tt at 10 and 50 ns edges, and the delay latch's own dead zone is -0.009 to -0.016 ns
       (tests/test_delay_latch.py, doc/detector.rst). Step 9: lockpoint rows. Not
       built yet.
   * - R24
     - One bias shared by both paths would carry the positive-pulse K1's 0.42 V tail kick into the
       negative-pulse K1, and a compaction after the back end would change K1 under calibrated
       benches.
     - medium
     - Separate biases per path. The K1 revision comes directly after the front end.
     - Each K1 keeps its own bias cell, fed from its own bias mirror output (ib_a, ib_b), and now
       holds its ibias with XMCD (doc/k1.rst). The pulse bench runs both paths on the revised K1.
       make layout prints the K1 area. Step 10: area row. Not built yet.
   * - R25
     - The charge headroom case used unloaded pulse widths. K1's delay widens 100 ns pulses to 125
       to 135 ns, so a pair ends at up to 1.71 V.
     - low
     - Pair end 1.71 V in the plan, and the charge bench tests 1.75 V at ss_cold and 3.0 V.
     - pulse.width_100_ns of the pulse bench gives the widths. Step 5: charge bench headroom case,
       a pair filled to at least 1.75 V at ss_cold and 3.0 V (charge_top_end_ss_cold) with its slope
       loss (charge_top_loss, doc/backend.rst); the pair bench prints the highest capacitor of a
       pair at 100 ns edges (pair_top).
