Sizing library
==============

The package sizer sizes the detector's blocks. Its design equations come from Adaptive matching of
the slew rates in the CAN bus (sections 6 to 8), its device data from gm/ID tables that ngspice
sweeps from the kit's models, and its mismatch data from the kit's own mismatch libraries. From
these it predicts a block's figures at each corner, searches sizes against the predictions with
optuna, and holds every prediction against an ngspice simulation of the same sizes. K1 is the block
that it predicts today. The charge circuit's slope and the detector's current follow with those
blocks.

Equations
---------

sizer/equations.py holds each equation as a sympy expression (the dictionary ``EQUATIONS``, whose
symbols ``SYMBOLS`` maps to the keyword arguments) and as a plain function on floats for loops. The
functions take keyword arguments in SI units, except the transistor sizes in um, and refuse a zero,
negative, infinite or non-numeric argument with ValueError.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Function
     - Equation
     - Reference
   * - charge_current, capacitor_voltage
     - I = C dV/dt, V = I t / C
     - eq. 6.9 to 6.11, 6.33
   * - highpass_resistance, corner_frequency
     - R = 1 / (2 pi fc C)
     - eq. 6.16
   * - ramp_plateau
     - R C V / t, the output of a long ramp
     - eq. 6.17, 6.18
   * - ramp_peak, ramp_response
     - V R C / t (1 - exp(-x / (R C))) during the ramp, decaying with exp(-(x - t) / (R C)) after it
     - section 6.2.1
   * - threshold_crossings, pulse_width
     - times at which that response crosses a threshold, and the time between them
     - section 6.2.3
   * - rise_time_error_per_tau
     - change of pulse width with ln(R C) over its change with rise time
     - design review R6
   * - cascode_bias_ratio, cascode_bias_length
     - W4/L4 = W8 / (4 L8)
     - eq. 6.7, 6.8
   * - two_stage_offset, two_stage_sigma
     - V_O = -V_O1 - V_O2 / A1, and the root sum of squares of the two sigmas
     - eq. 6.25, 6.26
   * - pelgrom_sigma, beta_offset, load_offset
     - sqrt(2) A / sqrt(W L m) for a pair, and (I/gm) sigma for a current-factor or load mismatch
     - section 6.3
   * - trim_resolution, trim_resolution_end_codes
     - 2 t_range / 2^n, and 2 t_range / (2^n - 1)
     - section 8, eq. 7.3, 7.4
   * - rise_time_gain
     - capacitor voltage per ns of rise time
     - section 8

tests/test_equations.py recomputes the reference's values first, each to the digits that the
reference prints, and then the plan's values.

.. list-table::
   :header-rows: 1

   * - Value
     - Reference or plan
     - Recomputed
   * - R for 10 MHz and 1 pF
     - 15.92 kOhm (eq. 6.16)
     - 15.915 kOhm
   * - charge current for 1 V in 100 ns and in 10 ns into 1 pF
     - 10 uA, 100 uA (eq. 6.10, 6.11)
     - 10 uA, 100 uA
   * - filter swing of 100 ns and 10 ns edges of 1 V into 16 kOhm and 1 pF
     - 160 mV, 1.6 V (eq. 6.17, 6.18)
     - 160 mV, 1.6 V
   * - capacitor voltage per rise time, 1.15 to 1.85 V over 10 to 100 ns
     - 7.8 mV/ns (section 8)
     - 7.78 mV/ns
   * - 8-bit slew and delay steps over +-100 ns and +-50 ns, 2 t / 2^8
     - 781.25 ps (section 8)
     - 781.25 ps, 390.625 ps
   * - the same, 2 t / (2^8 - 1)
     - 784.31 ps, 392.16 ps (eq. 7.3, 7.4)
     - 784.31 ps, 392.16 ps
   * - pulse height at the end of 10, 50 and 100 ns ramps of 1 V, 16 kOhm and 1 pF
     - 0.74 V, 0.31 V, 0.16 V (plan)
     - 0.744 V, 0.306 V, 0.160 V
   * - K1 offset sigma from the hand-calculation inputs of doc/k1.rst
     - 1.30 mV (doc/k1.rst)
     - 1.30 mV
   * - rise-time error per 1% of R C, 50 ns and 10 ns edges, 50 mV threshold
     - 0.64 ns, 0.95 ns (design review R6)
     - 0.644 ns, 0.953 ns

The project uses the trim step of 781.25 ps, 2 t_range / 2^8. An 8-bit counter has 256 codes, and
with this step each code is a whole number of steps from the range's centre, so the trim range runs
from -100 ns to +99.22 ns. Equation 7.3 divides by 2^8 - 1, which puts the two end codes exactly on
the range limits but gives a step that no binary count of the range produces. Chapter 8 of the
reference, whose loop simulations the plan's error budget follows, uses 781.25 ps, and its
measurement error of 6 mV (769.23 ps) is judged against that step.

The sensitivity of finding R6 is checked against a second simulation in
tests/test_tau_sensitivity.py. Pulse widths at 50 mV from ngspice transients of a ramp into the
16 kOhm, 1 pF high-pass, with R C and the rise time each moved by +-1%, give the same rise-time
error per unit of R C as the equation within 2% at 10, 50 and 100 ns edges. With the kit's rppd
mismatch coefficients, a 16 kOhm rppd pair matches to 0.32% (w 1 um) and 0.097% (w 3 um), so 1% of
R C becomes 0.21 ns and 0.06 ns of rise-time error at 50 ns edges. The review gives 0.09% for w 3 um.

Derived sizes
-------------

Sizes that follow from an equation are derived when the netlists are written, never kept in
design/sizes.toml, and each is printed with its equation in the header of its netlist. The
differentiator resistor is R = tau / C (16 ns over 1 pF), its rppd length the one that gives R at
res_typ for the given width and bends, and each cap_cmim the square side that gives its capacitance
at cap_typ, from the kit's area and perimeter coefficients (1.5 fF/um2 and 40 aF/um, read from
cornerCAP.lib and capacitors_mod.lib). The cascode bias device of the bias mirror takes its length
from W4/L4 = W8/(4 L8). Lengths and sides are rounded to the 5 nm grid. tests/test_frontend_sizes.py
reads the derived rppd and cap_cmim back through ngspice with the kit's models, within 0.1% of 16 kOhm
and 1 pF (15.99 kOhm with 1 V across the rppd).

gm/ID tables
------------

``python -m sizer gmid`` sweeps sg13_hv_nmos and sg13_hv_pmos at every corner of
signoff/detector.limits.toml, one ngspice process per corner and device, each in its own folder
under build/gmid/run with one thread, side by side up to the number of cores (``-j N``). Each deck
holds one transistor for every combination of width, length and drain voltage on a common gate
source, and a single dc sweep records the drain current and the model's own gm, gds and threshold
voltage.

.. list-table::
   :header-rows: 1

   * - Setting
     - Values
   * - L
     - 0.45, 0.6, 1, 2, 4 and 8 um
   * - W (one finger)
     - 10 um, and 2 and 0.5 um
   * - Vgs
     - 0 to vdd in 10 mV steps
   * - Vds
     - 0.3 V, vdd/2 and vdd - 0.3 V
   * - source and bulk
     - tied (vss for the nmos, vdd for the pmos)

Each table, build/gmid/DEVICE_CORNER.csv, holds W, L, Vds, Vgs, ID, ID/W, gm, gds, gm/ID, gm/gds and
the threshold voltage, with the pmos values as magnitudes, and its first line names the command and
the corner settings. A lookup takes a finger width, a length, a drain voltage and either Vgs or a
current density. Between table points it interpolates log(ID/W) and the other values linearly in
log(L), in 1/W and in Vds. A finger wider than 10 um takes the 10 um table, and nothing else is
extrapolated. ``--plot`` draws gm/ID against ID/W and gm/gds against gm/ID for the 10 um finger at
vdd/2, a curve per length with the corners overlaid, into build/gmid/gmid_nmos.png and
gmid_pmos.png.

The narrow fingers and the third drain voltage were added for K1's threshold sink XMOS (0.56 um by
2 um, 2.2 V of drain voltage at tt). At the same bias a 0.56 um nmos finger carries 26% (tt), 60%
(ff_cold) and 8% (ss_hot) more current per um than a 10 um finger, and XMOS carries 20% more at its
drain voltage than at 0.3 V (ngspice dc sweeps of single devices, run while the sizing library was written). The 10 um
table alone predicted a threshold of 31.5 mV at ff_cold against 51.4 mV in the sign-off run.

tests/test_gmid.py checks the tables at one point against a second simulation: the operating point
of XM1 in the K1 schematic at its trip point at tt (Vgs 0.984 V, Vds 1.934 V, 4 um, bulk at vss
with the source at 0.66 V). Because the tables tie bulk to source, they are read at XM1's gate
overdrive, Vgs - Vth with each side's own threshold. They give gm/ID 7.83 1/V and ID/W 0.612 uA/um
against 8.01 1/V and 0.592 uA/um in the operating point (-2.2% and +3.4%, limit 5%). Read at XM1's
own ID/W they give gm/ID 7.93 1/V (-0.9%). Read at XM1's Vgs they would give 5.01 1/V and
1.87 uA/um, the body effect of 0.66 V of source voltage.

Predictions
-----------

``python -m sizer predict`` writes build/predict/k1.csv (corner, figure, value, unit) for each
corner of the row that holds the figure: k1_offset_sigma, k1_threshold and k1_current, whose
corners are tt, ss_hot, ff_cold and ss_cold. It reads the sizes, the tables of each corner and the
mismatch coefficients, and ``--verbose`` prints the operating point and every offset term.

The operating point follows K1's bias plan. The gate voltage that carries the 10 uA reference in
XMBB (0.3 V of drain voltage) sets every nmos copy: the first-stage tail XM4, the second-stage
tail XM8, the pmos bias branch XMNP1 and the threshold sink XMOS. The pmos bias current sets the
gate voltage of XMPB, and through it the folded sources XM9 and XM10. The cascoded copies are read
at 0.3 V, the two pairs at vdd/2. XMOS is read at its drain voltage, which is vdd less the gate
voltage that the steering switch needs to carry the threshold current, and at most the load node.
At the trip point the input pair carries (tail + threshold current) / 2 and (tail - threshold
current) / 2, and its gm is the mean of the two. Each device is read at its own finger width.

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
   * - k1_current
     - reference + pmos bias branch + first-stage tail + threshold current + 2 x folded source
   * - k1_threshold
     - threshold current / pair gm
   * - k1_offset_sigma
     - root sum of squares of the first-stage terms and of the second-stage terms divided by
       A1 = pair gm x load resistance (eq. 6.26)

The first-stage terms are the pair's threshold mismatch, its current-factor mismatch times I/gm
and the loads' mismatch times I/gm. The second-stage terms are the threshold and current-factor
mismatch of XM5/XM6, of XM9/XM10 (times gm9/gm5) and of XM13/XM14 (times gm13/gm5). The
coefficients are read from the kit under PDK_ROOT, and a missing file or coefficient stops the
command (tests/test_mismatch.py states the values it reads).

.. list-table::
   :header-rows: 1

   * - Device
     - Coefficients
     - Source
   * - sg13_hv_nmos
     - Avt 7 mV um, current factor 0.5% um, 3 nm of width and of length
     - sg13g2_moshv_mismatch.lib
   * - sg13_hv_pmos
     - Avt 4.5 mV um, current factor 0.4% um, 3 nm of width and of length
     - sg13g2_moshv_mismatch.lib
   * - rppd
     - sheet 1.5% um, 0.01 um^1.5 of width and of length (r3_cmc local variation), sheet
       resistance 260, 286 and 234 Ohm (typ, wcs, bcs), tc1 170e-6, tc2 0.4e-6
     - resistors_mod_mismatch.lib, cornerRES.lib

The 3 nm width and length draws of the sg13_hv devices are absolute, one draw per instance, and
they are added to the current-factor mismatch. For K1's pair (10 um by 4 um) the length draw adds
more than the area term, and the current-factor part of the offset grows from 0.092 mV in the hand
calculation of doc/k1.rst to 0.165 mV. For K1's loads (0.5 um by 58 um, one bend) the library gives
a pair mismatch of 0.379%, against 0.39% from 200 draws of the kit's model (doc/k1.rst).

The operating point at tt against the schematic's (doc/k1.rst, section Offset):

.. list-table::
   :header-rows: 1

   * - Value
     - Predicted
     - Operating point
   * - first-stage tail
     - 20.00 uA
     - 19.74 uA
   * - threshold current
     - 3.89 uA
     - 3.94 uA
   * - gm of XM1, XM2
     - 94.3 uS, 73.8 uS
     - 94.8 uS, 74.0 uS
   * - A1
     - 5.04
     - 5.02
   * - folded source
     - 14.37 uA
     - 15.15 uA
   * - gm5, gm9, gm13
     - 59.8 uS, 36.0 uS, 38.2 uS
     - 61.9 uS, 46.3 uS, 42.8 uS

gm9 reads 22% low because XM9 sits at 0.41 V against the 0.3 V of the table, close to the edge of
saturation, where gm/ID changes fast with drain voltage. Its term is 0.11 mV of the 1.30 mV.

Optimiser
---------

``python -m sizer optimise k1`` runs an optuna study that minimises K1's active area, the sum of W L
m over every transistor and of the body area of every rppd. It searches the input pair, the load
length and the second-stage devices XM5/XM6, XM9/XM10 and XM13/XM14. Each transistor is searched by
its gate area and its W/L on log scales, which set its mismatch and its current density separately,
and W and L are rounded to the 0.05 um grid. The pair's partner, the dummies and the second load
follow. The constraints hold at every K1 corner:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Bound
   * - predicted offset sigma
     - at most 1.5 mV
   * - predicted threshold
     - 45 to 55 mV
   * - predicted current
     - at most that of design/sizes.toml at the same corner
   * - folded source less the second-stage tail
     - at least 30% of the tail (the steered branch of tests/test_k1_operating_point.py)

The threshold band leaves the pair gm about +-3% across the corners, and the current and the
steered branch leave the folded source a band of about 10%, so the pair's W/L is searched from 2.2
to 3.0 and the folded source's from 2.5 to 3.2. In 300-trial studies run while the library was
written, W/L ranges of 1 to 6 for both gave a single feasible trial, design/sizes.toml itself, and
the narrow folded-source range alone gave 128 feasible trials, none smaller than
design/sizes.toml. The load runs from 30 to 75 um, so the first-stage output stays above 2 V at
3.0 V. The first trial is design/sizes.toml.

The sampler is optuna's TPE sampler with a fixed seed (2718) and multivariate sampling, and the
study has a fixed count of trials (1,000), so two runs give the same trials
(tests/test_optimise.py shows it on 12 trials, in memory and in SQLite). A study of its own runs in
memory, because optuna's database layer costs about four times the trial itself, and is then copied
to the SQLite file build/optuna/k1.db. ``--storage URL`` runs the study in any database that optuna
accepts, and ``--join`` adds the trials to a study that the database already holds, so several
machines can share one study. The tests use SQLite files. A PostgreSQL URL needs the psycopg2
driver, which the project does not pin, and was not run. The best trial is written as
design/sizes.optimised.toml, never over design/sizes.toml, with the command in its first line.

The study of design/sizes.optimised.toml (``make optimise``, run during the K1 revision on the
revised design/sizes.toml) found its best trial at trial 922 of 1,000. The active area now counts
XMCD and the lengthened logic devices, so the study ended on other sizes than the 961st trial of
the first study. Its figures beside those of design/sizes.toml:

.. list-table::
   :header-rows: 1

   * - Figure
     - design/sizes.toml
     - design/sizes.optimised.toml
   * - input pair XM1, XM2 (m = 2) and dummies
     - 10 / 4 um
     - 8.9 / 3.55 um
   * - XM5, XM6 (two fingers)
     - 12 / 2 um
     - 12.9 / 1.35 um
   * - XM9, XM10 (two fingers)
     - 12 / 4 um
     - 4.75 / 1.75 um
   * - XM13, XM14
     - 5 / 5 um
     - 3.7 / 3.15 um
   * - loads XR1, XR2
     - 0.5 / 58 um
     - 0.5 / 64 um
   * - active area
     - 774.8 um2
     - 617.2 um2
   * - predicted offset sigma, tt and ss_hot
     - 1.304 mV, 1.359 mV
     - 1.445 mV, 1.497 mV
   * - offset sigma, 60 samples of the schematic at tt, seed 4242 (CI run of commit ac39153)
     - 1.275 mV
     - 1.416 mV
   * - predicted threshold, tt to ss_hot
     - 46.2 to 54.6 mV
     - 46.0 to 54.3 mV
   * - delay for 20 mV of overdrive, rising and falling, schematic at tt
     - 17.8 ns, 19.8 ns
     - 13.0 ns, 14.2 ns

design/sizes.toml does not adopt the optimised sizes. The study places the offset on its 1.5 mV
bound at ss_hot, and the prediction reads 3% below the 200-sample runs of make mc-full, so the
optimised K1 would exceed the 1.5 mV to which K1 is sized (finding R8) by about that much. The
158 um2 of active area that it saves are 4% of the drawn cell (3,679 um2), whose area is set by
placement and routing as much as by the gates. The delays at tt were run with ``signoff sim ...
delay --schematic`` during the K1 revision on both netlists. The first study's optimised K1 was
faster at every corner (12.4 to 15.8 ns rising against 16.8 to 20.8 ns, run on commit 74a1c8e).

The gm/ID sweep of 14 tables took 6.1 s wall and 11.1 s CPU with eight processes, and 9.5 s wall
and 10.6 s CPU with two (``python -m sizer gmid``, run while the sizing library was written, on an 8-core machine). The
study ran 1,000 trials in 47.9 s, 20.9 trials a second, and the copy to SQLite took the command to
101 s wall (``python -m sizer optimise k1``, the same session and machine).

Compare
-------

``python -m sizer compare`` holds each prediction against its simulated value and prints one line
per figure and corner with the prediction, the simulation, their ratio and the verdict. A
difference above 20%, a missing file, corner or figure, a garbled row, a unit that differs or a
Monte Carlo run with another sample count exits with status 1. make compare holds:

.. list-table::
   :header-rows: 1

   * - Sizes
     - Figures and corners
     - Simulation
   * - design/sizes.toml
     - k1_current and k1_threshold at tt, ss_hot and ff_cold
     - the sign-off run's extracted figures (build/signoff/detector/spec/values.csv)
   * - design/sizes.toml
     - k1_offset_sigma at tt
     - 60 samples of the schematic at tt, seed 4242 (make compare-offset)
   * - design/sizes.optimised.toml
     - k1_current, k1_threshold and k1_offset_sigma at tt
     - 60 samples of its schematic at tt, seed 4242 (make compare-optimised)

A sigma of 60 samples lies within -15% to +22% of the true sigma at 95% confidence (chi-square
with 59 degrees of freedom), and compare prints that band beside the line. Both 60-sample runs use
the same seed, so the two sets of sizes see the same draws.

The compare table of the CI run of commit ac39153, after the K1 revision (the sign-off figures are
from the extracted layout, the offset runs from the schematic):

.. list-table::
   :header-rows: 1

   * - Sizes
     - Figure
     - Corner
     - Predicted
     - Simulated
     - Ratio
   * - design
     - k1_current
     - tt, ss_hot, ff_cold
     - 72.61, 72.62, 73.09 uA
     - 73.88, 73.84, 74.44 uA
     - 0.983, 0.983, 0.982
   * - design
     - k1_threshold
     - tt, ss_hot, ff_cold
     - 46.18, 54.56, 47.66 mV
     - 46.66, 50.26, 51.27 mV
     - 0.990, 1.085, 0.930
   * - design
     - k1_offset_sigma
     - tt
     - 1.304 mV
     - 1.275 mV
     - 1.023
   * - optimised
     - k1_current
     - tt
     - 71.8 uA
     - 73.13 uA
     - 0.982
   * - optimised
     - k1_threshold
     - tt
     - 45.96 mV
     - 46.52 mV
     - 0.988
   * - optimised
     - k1_offset_sigma
     - tt
     - 1.445 mV
     - 1.416 mV
     - 1.020

The threshold is the least certain prediction. The switch and the threshold sink are read without
their body effect, so the sink's drain voltage comes out 0.3 to 0.4 V high (2.54 V against 2.19 V
at tt), and the narrow-finger interpolation is coarse between 0.5 and 2 um. Before the revision the
offset lines sat 17% and 14% below their 60-sample runs (1.567 and 1.682 mV, CI run of commit
df27cd0). The revision added XMCD, which takes draws of its own and so changes every sample of the
same seed, and the 60-sample runs now read 2% below the predictions. Both lie inside the band of a
60-sample sigma.

In the CI run of commit df27cd0 the two 60-sample runs and the rest of make compare took 516
CPU-seconds (8.6 CPU-minutes, about 4.2 CPU-seconds an offset run), against the 2 CPU-minutes at
which the plan prices the offset prediction, and 408 CPU-seconds in the CI run of commit ac39153.

make mc-full repeats the offset comparison with 200 samples at tt, ss_hot and ff_cold (seed 5151),
whose band is -9% to +11%. It is not run in CI, as it takes about 45 CPU-minutes. The run on the
revised K1 (``make mc-full``, on commit ac39153) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted
     - 200 samples
     - Ratio
   * - tt
     - 1.304 mV
     - 1.346 mV
     - 0.969
   * - ss_hot
     - 1.359 mV
     - 1.412 mV
     - 0.963
   * - ff_cold
     - 1.285 mV
     - 1.330 mV
     - 0.967

On the K1 of commit 74a1c8e the same run gave 1.345, 1.405 and 1.330 mV (ratios 0.969, 0.967 and
0.967).

The prediction reads 3 to 4% low at all three corners, well inside the 20%, and a 60-sample run with
its band of -15% to +22% cannot resolve that difference.
