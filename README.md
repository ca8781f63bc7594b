# kedge-slew-sizer

kedge-slew-sizer designs the adaptive slew-rate matching detector of a CAN transceiver's bus driver on the IHP SG13G2 process. The detector is built from sg13_hv_nmos and sg13_hv_pmos transistors and rppd resistors, and it must meet its specification from 3.0 to 3.6 V and from -40 to 125 C.

The Python tool `sizer` is the project's sizing library. It holds the design equations, sweeps gm/ID tables of the kit's devices, predicts a block's figures from its sizes, searches sizes with optuna, holds its predictions against ngspice, and turns the design sizes into netlists. The K1 comparator is the first block it sizes. Layout scripts for KLayout draw each block from the rows, channel router and PCell helpers of layout/common.py, and `signoff` judges the netlists, layouts and testbenches against the specification in signoff/detector.limits.toml.

## Set-up

Two commands are used on a fresh machine, from the project's root:

    make
    make test

`make` runs the main job: sizes to netlists, netlists to layouts, and then `signoff run signoff/detector.toml`. `make test` runs the tests. Both install what they use. The Python packages go into a virtual environment in .venv, made with `python3 -m venv` (Python 3.11 or newer) from the pinned versions in requirements.txt, and are installed again only when requirements.txt changes. A tool that is missing is installed from its Debian package with apt-get, which needs root.

## Tools

| command | used for | source when missing |
|---|---|---|
| python3 | `sizer` and the tests | none, must be on the machine |
| ngspice | testbenches | Debian package ngspice |
| klayout | layouts and the kit's DRC and LVS | Debian package klayout |
| magic | extraction | none in Debian 13, must be on the machine |
| netgen | LVS | Debian package netgen-lvs, linked as netgen |
| signoff | sign-off | none, must be on the machine (/usr/local/bin/signoff) |

The kit is read from $PDK_ROOT/ihp-sg13g2, and PDK_ROOT defaults to /opt/pdk. The Makefile sets PDK=ihp-sg13g2 and points KLAYOUT_PATH at the kit's libs.tech/klayout.

## Sign-off

`signoff run signoff/detector.toml` runs every check and ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the pending list signoff/pending, so the run exits 0 but the design is not signed off. SIGNOFF FAIL and SIGNOFF ERROR exit non-zero. The report of the last run is build/signoff/detector/report.json, and `signoff help` describes the tool.

## Sizes

design/sizes.toml holds the sizes of every cell. K1's tables stand at the top of the file. The bias mirror, the voff reference, the differentiators, the input selector, the charge circuit and K2 each have a table of their own (bias_mirror, reference, differentiator, input_selector, charge, k2) holding mos, res and cap tables in the same form, and a design table where sizer derives sizes from an equation. A device table is named after the template's device (mos.m1 for XM1), and no other key is accepted.

| table | key | unit | rule |
|---|---|---|---|
| [bias] | ibias | uA | greater than 0 |
| [mos.NAME] | w | um | total width of all fingers, and w/ng at least 0.30 |
| [mos.NAME] | l | um | at least 0.45 |
| [mos.NAME] | ng | | fingers, integer of 1 or more |
| [mos.NAME] | m | | multiplier, integer of 1 or more |
| [res.NAME] | w | um | at least 0.50 |
| [res.NAME] | l | um | greater than 0 |
| [res.NAME] | b | | bends, integer of 0 or more |
| [tap.NAME] | w | um | at least 0.78 |
| [tap.NAME] | l | um | at least 0.78 |
| [CELL.cap.NAME] | w, l | um | at least 1.14 |
| [CELL.design] | any key the template reads | | greater than 0 |

Sizes that follow from an equation are never written in the file, and a file that gives one is refused. sizer derives them when it writes the netlist and prints each, with its equation, in the netlist's header:

| size | from |
|---|---|
| differentiator res.rh.l, res.rl.l | R = tau / C (design.tau_ns, design.capacitance_pf) at the given w and b, rppd sheet resistance at res_typ |
| differentiator cap.ch, cap.cl | square cap_cmim of design.capacitance_pf at cap_typ |
| reference cap.cv | square cap_cmim of design.decoupling_pf at cap_typ |
| bias_mirror mos.mpcb.l | W4/L4 = W8/(4 L8), with mos.mpr as the mirror device |
| charge cap.ch_rd, cap.cl_rd, cap.ch_dr, cap.cl_dr | square cap_cmim of design.capacitance_pf at cap_typ |
| charge mos.mkd | charge-injection dummy: half the width of mos.mk at its length (eq. 6.35) |
| k2 cap.cs1, cap.cs2, cap.cs3 | square cap_cmim of design.stage1_pf, stage2_pf and stage3_pf at cap_typ, the offset storage of the three stages |

Derived lengths and sides are rounded to the kit's 5 nm grid.

The 0.45 um length holds for both sg13_hv devices. K1's devices whose gate can see the full supply are drawn at 0.6 um (nmos) and 0.5 um (pmos) or longer, the lengths at which the kit's process specification rates the HV MOS for 3.3 V, and new cells follow the same rule. The sizer itself refuses only what the kit cannot draw. The finger width of 0.30 um is the smallest that the kit's sg13_hv PCells draw, and the rppd width of 0.50 um is DRC rule Rppd.a. The 0.78 um is the smallest ptap1 or ntap1 that the kit's PCells draw.

The tap tables size the substrate and well ties, which are ptap1 and ntap1 PCells in the layout. tap.lower, tap.middle and tap.upper are ptap1 columns standing in the lower, middle and upper MOS rows, tap.left is a second ptap1 column at the left end of the upper row, so that XMCD has a tie at each end (latch-up rule LU.b), and tap.well is the ntap1 column in the n-well of the PMOS section. A column is w wide and l tall, and it may not be taller than the tallest device of its row. The kit's LVS adds up taps that lie in parallel, so only the sums of their areas and perimeters are compared. tap.ring is the closed ptap1 ring around the input pair. The kit's LVS reads the ring as one ptap1, so its w and l are those of the rectangle with the ring's area and perimeter. The ring's band is then w·l/(w + l) wide and its centre line is w + l long. The band must be a multiple of 5 nm and at least 0.78 um, and the centre line must be a multiple of 10 nm and long enough for the pair. k1.py widens the ring to that length and stops with an error when either condition fails.

## Netlists

The netlists are written by `make netlist`, which runs:

    .venv/bin/python -m sizer netlist [--sizes design/sizes.toml] [--cell CELL] [--template FILE] [--out FILE]

Without --cell it writes every cell, netlist/CELL.spice from sizer/templates/CELL.spice.j2, and it writes none when any cell is refused. --template and --out without --cell apply to k1. The command renders each Jinja2 template with its sizes. It refuses a missing or garbled sizes file, a missing table or size, a size that breaks a rule above, and a key or table that the template never reads. Each problem is printed on stderr with its full key (for example `mos.m1.l`), the exit status is 1, and no netlist is written.

The netlists in netlist/ are committed. They must not be edited by hand, because CI rebuilds it and fails when the rebuilt file differs from the committed one.

## Sizing library

doc/sizer.rst describes the library. Its commands run from the project's root:

| command | action |
|---|---|
| `python -m sizer gmid [--corner NAME] [--device nmos\|pmos] [-j N] [--plot]` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner of signoff/detector.limits.toml, into build/gmid, with the wall and CPU time of the sweep; `--plot` draws build/gmid/gmid_nmos.png and gmid_pmos.png |
| `python -m sizer predict [--sizes FILE] [--out FILE] [--verbose] [--slopes VALUES]` | K1's offset sigma, threshold and current at the corners of their rows, from the sizes, the tables and the kit's mismatch coefficients, into build/predict/k1.csv; `--slopes` adds the charge slope, the pair slopes and the detector's capacitor slopes at 10, 50 and 100 ns edges, with K1's ramp delays and the filter node capacitance read from a sign-off run's values.csv |
| `python -m sizer compare [options]` | each prediction against its simulated value, one line per figure and corner, exit status 1 on a difference above 20% or on an input it cannot read; with `--pending KEY` a miss is printed as pending and does not fail while signoff/pending lists KEY |
| `python -m sizer optimise k1 [--trials N] [--seed N] [--storage URL] [--join] [--out FILE]` | optuna study of K1's sizes against the predictions, best trial written to design/sizes.optimised.toml |

The tables, predictions, plots and studies are generated output under build/ and are not committed. design/sizes.optimised.toml is generated by `make optimise` and committed, with the table tap.left added after the study, as its header says, and design/sizes.toml does not take its sizes unless a design decision adopts them. signoff/k1_optimised.toml simulates the optimised sizes for `make compare` and is not a sign-off configuration.

## Make targets

| target | action |
|---|---|
| all | venv, netlist, layout, then `signoff run signoff/detector.toml` |
| test | pytest on tests/, where collecting no test counts as a failure |
| netlist | netlist/k1.spice, bias_mirror.spice, reference.spice, differentiator.spice, input_selector.spice, charge.spice and k2.spice from design/sizes.toml |
| layout | build/gds/k1.gds from layout/k1.py, with the cell's size and area |
| guard-ring | layout/checks/guard_ring.py on build/gds/k1.gds: the p+ ring around the K1 input pair is closed |
| latchup | layout/checks/latchup.py on build/gds/k1.gds: every part of each N+Activ outside the n-well lies within 20 um of a substrate tie (LU.b of the SG13G2 Layout Rules, section 7.2), which the kit's deck checks only for whole shapes |
| lvs-kit | the kit's KLayout LVS on the layouts (layout/lvs_kit.sh), with ptap1 and ntap1 compared as devices |
| op-check | the operating-point tests of the K1 schematic (tests/test_k1_operating_point.py): the folded branches keep current with the second stage steered, and the second stage has its headroom at the trip point |
| gmid | `python -m sizer gmid --plot` |
| predict | gmid, then the predictions of design/sizes.toml (build/predict/k1.csv) and of design/sizes.optimised.toml (build/predict/k1_optimised.csv) |
| optimise | gmid, then `python -m sizer optimise k1`, which writes design/sizes.optimised.toml |
| compare-offset | 60-sample Monte Carlo of the K1 schematic offset at tt with the seed of the comparison (build/compare/offset_tt) |
| compare-optimised | the netlist of design/sizes.optimised.toml and its 60-sample offset run at tt (build/compare/optimised_tt) |
| compare | gmid and compare-offset, then the predictions with the slopes and sizer compare of design/sizes.toml: the offset sigma against the 60 samples, the K1 current, the threshold and the charge slope against the last sign-off run, then the detector's capacitor slopes (risetime.slope_mv_ns), which fail the target only once signoff/pending no longer lists unbuilt:proof:slope_prediction, and the detector current (supply.idd_ua); `make signoff` must run first |
| pair | outside CI: the accumulated pair of the front end and the charge circuit at five corners (signoff/pair.toml) and its slopes against the predictions; `make signoff` must run first |
| settings-study | outside CI: the 34-transition detector run of benches/study/settings.py at each transient setting, on the extracted K1 (doc/detector.rst) |
| mc-full | outside CI: 200-sample offset runs at tt, ss_hot and ff_cold, each corner with a seed of its own, held against the predictions, and compare-optimised with the comparison of design/sizes.optimised.toml |
| followers-study | outside CI: the pulse bench at tt, ss_cold and ff_hot with ideally buffered filter nodes and ideal selectors (signoff/followers_study.toml), the least CANH/CANL width difference that source followers after the selectors could give |
| polarity-study | outside CI: K1 alone behind ideal differentiators (benches/k1_polarity.sp) at five corners, and the pulse bench with K1's bias consumers held ideally and with an ideal voff (signoff/polarity_study.toml) |
| clean | removes build/ |

## Continuous integration

.ci/run is run as root in a fresh clone. It runs `make test`, `make netlist` with a check that netlist/ is unchanged, `make layout`, `make guard-ring`, `make latchup`, `make lvs-kit`, `signoff run signoff/detector.toml` and `make compare`. It then prints signoff/pending, the wall and CPU time of each step, and its own wall time and CPU-minutes against the 160 CPU-minutes of the plan. CI fails when any step fails, including a sign-off verdict of SIGNOFF FAIL or SIGNOFF ERROR and a prediction that misses its simulated value by more than 20%.

The sign-off run is started through scripts/group_cpu.py, which echoes signoff's output and prints the CPU time that signoff's process tree used between one group line (PASS, FAIL, OPEN, N/A, ERROR) and the next. signoff runs some groups side by side and prints no time of its own for a bench, so these figures are a split of the exact total, not a measure of each group alone. The charge, k2 and detector benches print the CPU seconds of their own ngspice process as cpu_s, which the sign-off log shows under the rows ending in _cpu_seconds. The script fails the run when the output contains the note that an operating point converged only by ngspice's transient fallback.

## Documents

doc/k1.rst is the reference page of the K1 comparator, with its hand calculations beside the measured figures. doc/frontend.rst is the reference page of the front end: bias mirror, voff reference, differentiators and input selectors, with their testbenches. doc/backend.rst is the reference page of the charge circuit and K2, with the charge, pair and k2 testbenches. doc/detector.rst is the reference page of the detector and its delay latch, with the risetime, supply, cin and decision testbenches and the study of the transient settings. doc/sizer.rst is the reference page of the sizing library. doc/design_review.rst lists the findings of the design reviews with the test or run that covers each.
