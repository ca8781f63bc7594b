Sizing library
==============

The package sizer sizes the detector's blocks. Its design equations come from Adaptive matching of
the slew rates in the CAN bus (sections 6 to 8), its device data from gm/ID tables that ngspice
sweeps from the kit's models, and its mismatch data from the kit's own mismatch libraries. From
these it predicts a block's figures at each corner, searches sizes against the predictions with
optuna, and holds every prediction against an ngspice simulation of the same sizes. It predicts
K1's offset, threshold and current, the slope of the charge circuit and the slope of the accumulated
pair behind the front end and K1. It also predicts the
detector's current from the bias plan (section Current prediction).

Equations
---------

sizer/equations.py holds each equation as a sympy expression (the dictionary ``EQUATIONS``, whose
symbols ``SYMBOLS`` maps to the keyword arguments) and as a plain function on floats for loops. The
functions take keyword arguments in SI units, except the transistor sizes in um. They refuse a
negative, infinite or non-numeric argument with ValueError. A zero is refused as well, except where
the equation allows one (a charge time, a sigma or coefficient, the node capacitance and the fixed
delay).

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
   * - charge_slope
     - I / C, the capacitor voltage per unit of charge time
     - eq. 6.33
   * - loaded_width_slope
     - change of pulse width with rise time when the filter node also carries C_n to ground, which
       makes the time constant R (C + C_n) and leaves the plateau at R C V / t
     - section 6.2.1, with C_n
   * - rise_crossing_slope
     - (R C V / t - V_thr) / (R (C + C_n)), the slope of that pulse where it rises through the
       threshold
     - section 6.2.1, with C_n
   * - ramp_delay
     - t_0 + sqrt(2 A / s), the delay of a comparator that trips once its overdrive has integrated
       to A after the crossing of a ramp of slope s
     - section Slope predictions
   * - delayed_width_slope
     - loaded_width_slope less the change of ramp_delay at the rising crossing
     - section Slope predictions

The loaded functions refuse a threshold at or above the pulse height R C V / t (1 - exp(-t / (R (C +
C_n)))). tests/test_equations.py holds loaded_width_slope against a numerical integration of the
loaded node within 0.0002 ns per ns at 10, 50 and 100 ns edges with C_n of 0 and 0.2 pF, and with
C_n of 0 it gives the slope of pulse_width. The crossing slope agrees with the integration within
0.001%, and delayed_width_slope is loaded_width_slope less the change of ramp_delay taken by finite
differences.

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
current) / 2, and each load carries (tail + threshold current) / 2. Each device is read at its own
finger width. A small input difference moves equal and opposite currents through XM1 and XM2, and
the first stage sees their transconductances g1 and g2 in series, gm_eff = 2 g1 g2 / (g1 + g2). The
threshold spans the whole current step between the two devices and is predicted with the mean of
g1 and g2. With gm_eff the threshold would read 55.3 mV at ss_hot, outside the optimiser's band of
45 to 55 mV, and design/sizes.toml itself would be infeasible.

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
   * - k1_current
     - reference + pmos bias branch + first-stage tail + threshold current + 2 x folded source
   * - k1_threshold
     - threshold current / ((g1 + g2) / 2)
   * - k1_offset_sigma
     - root sum of squares of the first-stage terms and of the second-stage terms divided by
       A1 = gm_eff x load resistance (eq. 6.26)

The first-stage terms are the pair's threshold mismatch, its current-factor mismatch and the loads'
mismatch. The current factor of each device moves the trip point by its own I/g, and the pair's
current-factor term is sqrt((I1/g1)^2 + (I2/g2)^2) / sqrt(2) times the pair sigma. The load term is
I_load / gm_eff times the rppd pair sigma. The second-stage terms are the threshold and
current-factor mismatch of XM5/XM6, of XM9/XM10 (times gm9/gm5) and of XM13/XM14 (times gm13/gm5).
The coefficients are read from the kit under PDK_ROOT, and a missing file or coefficient stops the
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
calculation of doc/k1.rst to 0.164 mV at tt. For K1's loads (0.5 um by 58 um, one bend) the library
gives a pair mismatch of 0.379%, against 0.39% from 200 draws of the kit's model (doc/k1.rst).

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
   * - A1 = gm_eff x load resistance
     - 4.97
     - 4.95
   * - folded source
     - 14.37 uA
     - 15.15 uA
   * - gm5, gm9, gm13
     - 59.8 uS, 36.0 uS, 38.2 uS
     - 61.9 uS, 46.3 uS, 42.8 uS

The operating point's A1 is 83.1 uS of gm_eff, from its gm of XM1 and XM2, times the 59.5 kOhm load
of doc/k1.rst. The 5.02 of doc/k1.rst takes the mean gm of the pair. gm9 reads 22% low because XM9
sits at 0.41 V against the 0.3 V of the table, close to the edge of saturation, where gm/ID changes
fast with drain voltage. Its term is 0.11 mV of the 1.34 mV.

The load term is checked against a second simulation in tests/test_predict.py. The K1 schematic at
tt is run with XR1 1% longer and 1% shorter, each XR1 is read back as its voltage over its current,
and dc sweeps find the trip points. The trip point moves by 142.2 mV per unit of dR/R. The present
term predicts 144.2 mV and the earlier one, Itail / 2 over the mean of g1 and g2, predicted
118.9 mV. The test holds the prediction within 5% of the simulation and shows that the earlier
term falls outside. The same test takes I_load / gm_eff from the simulated operating point and
holds it within 2%. With the rppd pair sigma of 0.379% the simulated shift is a load term of
0.539 mV at tt.

The load term and the offset sigma that sizer predict gives for design/sizes.toml, with the earlier
terms (commit ac39153) and with the present ones (commit a9faf1b):

.. list-table::
   :header-rows: 1

   * - Corner
     - Load term, earlier
     - Load term, present
     - Offset sigma, earlier
     - Offset sigma, present
   * - tt
     - 0.450 mV
     - 0.546 mV
     - 1.304 mV
     - 1.343 mV
   * - ss_hot
     - 0.554 mV
     - 0.666 mV
     - 1.359 mV
     - 1.411 mV
   * - ff_cold
     - 0.396 mV
     - 0.496 mV
     - 1.285 mV
     - 1.324 mV
   * - ss_cold
     - 0.416 mV
     - 0.520 mV
     - 1.267 mV
     - 1.307 mV

With the earlier terms A1 was 5.04 at tt and the pair's current-factor term 0.165 mV.

Slope predictions
-----------------

``python -m sizer predict --slopes VALUES`` adds the rows charge_slope, pair_slope_10, pair_slope_50
and pair_slope_100 (mV/ns) to build/predict/k1.csv, at the corners of their rows in
signoff/charge.toml and signoff/pair.toml. VALUES is the values.csv of a sign-off run, from which
K1's ramp delays and the filter node capacitance are read. Without a file name ``--slopes`` reads
build/signoff/detector/spec/values.csv, and make compare passes that file. ``--verbose`` prints the
charge current and capacitor, the filter, K1's threshold and ramp delay, the voff follower and, for
each edge, the crossing slope, the width slopes and the voff share.

charge_slope is I / C of one charge path. The 10 uA reference is copied through the nmos mirror and
the charge source of the bias mirror, each by its W m / L, which gives 10 uA x (mna/mnr = 5/5) x
(mpch/mpr = 3/5) = 6 uA. C is the cap_cmim square of charge.design.capacitance_pf, drawn as
frontend.square_cap draws it, at the corner's cap corner. The charge slope is then 6.001 mV/ns at
tt, 5.457 mV/ns at the ss corners and 6.664 mV/ns at the ff corners (CI run of commit a9faf1b).

The pair slope is the growth of the pair difference, canh less canl, per ns of canh rise time.
Each capacitor holds one pulse of each path, which gives::

   pair slope = 2 x (I / C) x K1's width slope x voff share

K1's width slope is the change of the width of K1's output pulse per ns of rise time
(delayed_width_slope) for the pulse of one filter node:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - pulse height
     - R C V / Tr, with V the 1 V swing and Tr the rise time, R the derived rppd at the corner's res
       corner and temperature, and C the derived cap_cmim at its cap corner
   * - time constant
     - R (C + C_n), with C_n the filter node capacitance pulse.node_pf of the sign-off run (about
       0.2 pF)
   * - threshold
     - K1's predicted threshold at the corner
   * - rising delay
     - t0 + sqrt(2 A / s), with s the slope of the pulse where it crosses the threshold

K1 acts as an integrating comparator. It trips once its overdrive has integrated to A after the
crossing, and its delay grows as the pulse flattens with slower edges. t0 and A are fitted by least
squares at each corner to the delay bench's ramp figures delay.ramp_rise_4_ns to
delay.ramp_rise_128_ns (4, 8, 16, 32, 64 and 128 mV/ns). The fit fails on fewer than three ramps,
on ramps of a single slope and on a delay that does not grow as the ramp slows. The falling
crossing has the slope threshold / (R (C + C_n)) for every edge, and its delay does not move the
width slope. The fits to the extracted K1 (CI run of commit a9faf1b):

.. list-table::
   :header-rows: 1

   * - Corner
     - t0
     - A
     - Worst residual
   * - tt
     - 13.64 ns
     - 145 mV ns
     - 0.11 ns
   * - ss_hot
     - 14.69 ns
     - 206 mV ns
     - 0.09 ns
   * - ff_cold
     - 13.30 ns
     - 116 mV ns
     - 0.14 ns
   * - ss_cold
     - 12.84 ns
     - 135 mV ns
     - 0.19 ns
   * - ff_hot
     - 15.18 ns
     - 190 mV ns
     - 0.07 ns

tests/test_slope_bench.py runs the delay bench on an integrating stand-in
(tests/cases/slope/k1_integrator.spice), whose ramp delays follow t0 + sqrt(2 A / s) within
0.05 ns.

The voff share accounts for voff moving with the pulses. With only canh slower, the two filter
currents no longer cancel at voff, and C dVSYM/dt flows into voff, whose impedance is not small
against R. A slower canh then widens the canh pulse less than with voff held, and it widens the canl
pulse as well. The pair bench and this finding are described in doc/backend.rst, section Accumulated
pair. sizer/slope.py models the two filter nodes chf and clf and voff as a linear network
(FrontEnd). Each filter node carries C + C_n and returns through R into voff, and voff is held by
the follower's transconductance and its capacitance to ground:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - follower transconductance
     - gm of reference.mos.msf from the pmos gm/ID table at its bias of 10 uA x (mna/mnr) x
       (mpsf/mpr) and 1.6 V of drain-source voltage, 69.9 uS at tt (CI run of commit a9faf1b)
   * - voff capacitance
     - cap_cmim of reference.design.decoupling_pf at the corner's cap corner, plus C_n for each of
       the two K1 inputs that the selectors tie to voff

FrontEnd solves the three nodes in closed form, from the eigenvalues of the network, and finds
where each pulse crosses the threshold with an ideal comparator. The share is the change of the
canh width less the canl width over the change of the canh width with voff held, for canh 1 ns
slower than canl. The shares in the CI run of commit a9faf1b:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 ns edges
     - 50 ns edges
     - 100 ns edges
   * - tt
     - 0.287
     - 0.286
     - 0.348
   * - ss_hot
     - 0.211
     - 0.231
     - 0.302
   * - ff_cold
     - 0.293
     - 0.304
     - 0.404

Without the voff share the pair slope at tt would read 4.7, 6.9 and 8.2 mV/ns at 10, 50 and 100 ns
edges.

FrontEnd is checked against a second simulation in tests/test_slope_bench.py. An ngspice deck of the
same ideal network (tests/cases/slope/voff_front_end.spice) is run at tt with 50 ns edges and at
ss_hot with 10 ns edges, with equal edges and with canh 1 ns slower. FrontEnd.widths agrees with
the deck within 0.0001 ns, and the test holds it to 0.01 ns. Models with twice or half the voff
coupling, with its sign swapped, with twice the follower conductance or with half the voff
capacitance fail the test. The deck prints the widths to 0.0001 ns, and a run at 1 ps steps and
reltol 1e-7 printed the same widths at 10 and 50 ns edges. tests/test_slope.py recomputes the
charge slope and the width slopes of a 16 kOhm, 1 pF filter at 50 ns edges by hand, and checks that
a held voff leaves a share of 1 and that a stiffer voff leaves a larger share.

The voff share is taken at the filter node and multiplied by K1's width slope. This approximation
fails at 10 ns edges, where the measured pair slope is small, and the prediction misses there at
every compared corner (section Compare).

Current prediction
------------------

When the sizes hold a detector table, ``sizer predict`` adds detector_current at the corners of
its row (tt, ss_hot, ff_cold and ff_hot), the mean current from vdd and into iref over the supply
bench's bits. It is the sum of the block currents of sizer/current.py, and ``--verbose`` prints
each of them. Every mirror copies by W m / L of its size tables, and iref is 10 uA.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - At the design sizes
   * - bias mirror
     - iref, and its copies through mna into the pmos reference and through mnb into the cascode bias
     - 30 uA
   * - voff resistor and follower
     - the mirror outputs mpvr and mpsf
     - 10 and 10 uA
   * - K1, two paths
     - K1's own current prediction (k1_current) at the bias of mpk1
     - 2 x 72.6 uA at tt
   * - charge, two paths
     - the output mpch, steered continuously
     - 2 x 6 uA
   * - K2
     - ik2 from mpk2, its copy through k2.mos.mbr into the pmos reference, and the copies of that
       into the tails of the four stages and the replica of stage 1
     - 32 uA
   * - logic
     - C V f of the gate capacitance that switches with the sequence or a K1 output, each gate
       charged once a bit at 1 Mbit/s
     - 3.2 uA at tt

The logic's gate area is W L m of each device that the table ``LOGIC`` names, counted in the
rendered templates and in the instances of the detector, at the oxide capacitance of the kit's
toxo (4.65 fF/um2 for sg13_hv_nmos and 4.97 fF/um2 for sg13_hv_pmos at mos_tt). Overlap, junction
and wiring capacitance and the crossover current of K1's output inverters are left out, so this
term is low. It is near 1% of the total.

The prediction at the design sizes is 242.5 uA at tt, 242.2 uA at ss_hot, 243.7 uA at ff_cold and
242.4 uA at ff_hot. sizer compare holds it against the supply bench's idd_ua at tt, ss_hot and
ff_cold, and these lines do not gate while signoff/pending lists unbuilt:proof:current_prediction.
tests/test_predict.py recomputes the sum by hand from mirror ratios other than those of the design
and the logic capacitance of a small template.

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
   * - predicted offset sigma, tt and ss_hot, earlier load term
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

design/sizes.toml does not adopt the optimised sizes. The study and its predictions precede the
present load term (section Predictions). The study placed the offset on its 1.5 mV bound at ss_hot
with the earlier load term, which reads 4% below the present one at ss_hot for design/sizes.toml,
and the present prediction reads 2% below the 200-sample run at ss_hot (section Compare). The
optimised K1 would therefore exceed the 1.5 mV to which K1 is sized (finding R8). The 158 um2 of
active area that it saves are 4% of the drawn cell (3,758 um2), whose area is set by placement and
routing as much as by the gates. The delays at tt were run with ``signoff sim ... delay
--schematic`` during the K1 revision on both netlists. The first study's optimised K1 was faster at
every corner (12.4 to 15.8 ns rising against 16.8 to 20.8 ns, run on commit 74a1c8e).

The gm/ID sweep of 14 tables took 6.1 s wall and 11.1 s CPU with eight processes, and 9.5 s wall
and 10.6 s CPU with two (``python -m sizer gmid``, run while the sizing library was written, on an 8-core machine). The
study ran 1,000 trials in 47.9 s, 20.9 trials a second, and the copy to SQLite took the command to
101 s wall (``python -m sizer optimise k1``, the same session and machine).

Compare
-------

``python -m sizer compare`` holds each prediction against its simulated value and prints one line
per figure and corner with the prediction, the simulation, their ratio and the verdict. A
difference above 20%, a missing file, corner or figure, a garbled row, a unit that differs or a
Monte Carlo run with another sample count exits with status 1. With ``--pending KEY`` the misses
are printed with a PENDING line and the exit status is 0 while the pending list (signoff/pending,
or the file of ``--pending-list``) holds a row of that key. Once the row is gone, the misses fail
the command. A pending list that cannot be read fails it as well.

make compare runs in CI after the sign-off run. It runs gmid and compare-offset (60 samples of the
K1 schematic at tt, seed 4242), then ``sizer predict --verbose --slopes`` with the sign-off run's
build/signoff/detector/spec/values.csv, and then three calls of sizer compare on design/sizes.toml.
Each call runs and prints its lines whatever the ones before it give. A figure that the sign-off
run does not hold is printed as missing, and it gates like a miss.

.. list-table::
   :header-rows: 1

   * - Call
     - Figures and corners
     - Simulation
   * - first
     - k1_current, k1_threshold and charge_slope at tt, ss_hot and ff_cold
     - the sign-off run's figures
   * - first
     - k1_offset_sigma at tt
     - 60 samples of the schematic at tt, seed 4242 (make compare-offset)
   * - second, with ``--pending unbuilt:proof:slope_prediction``
     - capacitor_slope at tt, ss_hot and ff_cold, each at 10, 50 and 100 ns edges
     - the risetime bench of the sign-off run
   * - third, with ``--pending unbuilt:proof:current_prediction``
     - detector_current at tt, ss_hot and ff_cold
     - the supply bench of the sign-off run

The pair slopes of the pair bench, which has left the sign-off run, are compared by make pair.
The third call gates, because signoff/pending no longer lists unbuilt:proof:current_prediction: in
the CI run of commit c219b38 the prediction read 242.6, 242.3 and 243.8 uA against 244.8, 244.2
and 247.5 uA (ratios 0.985 to 0.992).

The optimised sizes are compared in make mc-full and no longer in CI. A sigma of 60 samples lies
within -15% to +22% of the true sigma at 95% confidence (chi-square with 59 degrees of freedom), and
compare prints that band beside the line.

The compare table of the CI run of commit a9faf1b (K1's sign-off figures are from the extracted
layout, the offset run from the schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Predicted
     - Simulated
     - Ratio
   * - k1_current
     - tt, ss_hot, ff_cold
     - 72.61, 72.62, 73.09 uA
     - 73.88, 73.84, 74.44 uA
     - 0.983, 0.983, 0.982
   * - k1_threshold
     - tt, ss_hot, ff_cold
     - 46.18, 54.56, 47.66 mV
     - 46.66, 50.26, 51.27 mV
     - 0.990, 1.085, 0.930
   * - charge_slope
     - tt, ss_hot, ff_cold
     - 6.001, 5.457, 6.664 mV/ns
     - 5.946, 5.411, 6.603 mV/ns
     - 1.009, 1.009, 1.009
   * - k1_offset_sigma
     - tt
     - 1.343 mV
     - 1.275 mV
     - 1.053
   * - pair_slope_10
     - tt, ss_hot, ff_cold
     - 1.337, 0.8161, 1.576 mV/ns
     - 1.042, 0.2507, 1.049 mV/ns
     - 1.282, 3.255, 1.502 (three misses)
   * - pair_slope_50
     - tt, ss_hot, ff_cold
     - 1.983, 1.333, 2.458 mV/ns
     - 1.974, 1.222, 2.154 mV/ns
     - 1.005, 1.091, 1.141
   * - pair_slope_100
     - tt, ss_hot, ff_cold
     - 2.865, 2.092, 3.759 mV/ns
     - 2.538, 1.749, 3.007 mV/ns
     - 1.129, 1.196, 1.250 (ff_cold misses)

The pair slopes miss at 10 ns edges at every corner and at 100 ns edges at ff_cold. On the
detector (risetime bench, CI run of commit c219b38) the capacitor slope misses at 10 ns edges at
tt, ss_hot and ff_cold (ratios 1.29, 2.52, 1.57) and at ff_cold at 50 and 100 ns (1.23, 1.22). These
misses do not fail make compare while signoff/pending lists unbuilt:proof:slope_prediction.

The threshold is the least certain of K1's predictions. The switch and the threshold sink are read
without their body effect, so the sink's drain voltage comes out 0.3 to 0.4 V high (2.54 V against
2.19 V at tt), and the narrow-finger interpolation is coarse between 0.5 and 2 um.

The 60-sample run read the same 1.275 mV in the CI run of commit ac39153, because the K1 schematic
and the seed are unchanged since, and the ratio moved from 1.023 to 1.053 with the present load
term. It lies inside the band of a 60-sample sigma. Before the K1 revision the offset lines of
design/sizes.toml and design/sizes.optimised.toml sat 17% and 14% below their 60-sample runs (1.567
and 1.682 mV, CI run of commit df27cd0). The revision added XMCD, which takes draws of its own and
changes every sample of the same seed. In the CI run of commit ac39153, the last that compared the
optimised sizes, their current read 71.8 against 73.13 uA (0.982) and their threshold 45.96 against
46.52 mV (0.988) at tt.

make compare took 52 s wall and 218 CPU-seconds in the CI run of commit a9faf1b. It took 408
CPU-seconds in the CI run of commit ac39153, which also ran the optimised sizes, and 516
CPU-seconds in that of commit df27cd0 (8.6 CPU-minutes, about 4.2 CPU-seconds an offset run). The
plan prices the offset prediction at 2 CPU-minutes.

make mc-full repeats the offset comparison outside CI with 200 samples at tt, ss_hot and ff_cold,
whose band is -9% to +11%. Each corner has a seed of its own (tt 5151, ss_hot 6262, ff_cold 7373),
and the three corners are three separate confirmations. It then runs compare-optimised, 60
samples of the optimised schematic at tt with the seed of compare-offset, and holds the optimised
sizes' current, threshold and offset at tt against it. It is not run in CI, as its offset runs take
about 45 CPU-minutes.

The offset runs of make mc-full with these seeds were run on the working tree that brought the
per-corner seeds and the present load term, whose K1 schematic is that of commit ac39153:

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted
     - 200 samples
     - Ratio
     - Mean +- 3 sigma
   * - tt
     - 1.343 mV
     - 1.346 mV
     - 0.997
     - -4.05 to 4.03 mV
   * - ss_hot
     - 1.411 mV
     - 1.440 mV
     - 0.980
     - -4.40 to 4.24 mV
   * - ff_cold
     - 1.324 mV
     - 1.405 mV
     - 0.942
     - -4.24 to 4.19 mV

make compare-optimised and the comparison of the optimised sizes were not run with the present
load term.

The prediction reads 0.3% low at tt, 2% at ss_hot and 6% at ff_cold, well inside the 20%, and a
60-sample run with its band of -15% to +22% cannot resolve these differences. The earlier make
mc-full took seed 5151 at all three corners. On commit ac39153 it gave 1.346, 1.412 and 1.330 mV
(ratios 0.969, 0.963 and 0.967 against the earlier predictions), and on the K1 of commit 74a1c8e
1.345, 1.405 and 1.330 mV.
