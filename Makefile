PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all venv tools netlist layout guard-ring latchup lvs-kit op-check signoff test clean \
	gmid predict optimise compare compare-offset compare-optimised mc-full followers-study \
	polarity-study pair settings-study

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt scripts/setup_venv.sh
	bash scripts/setup_venv.sh $(VENV)

tools:
	bash scripts/setup_tools.sh

# rebuilt on every call, so a fresh clone never keeps a stale netlist by its timestamps
netlist: venv
	$(PYTHON) -m sizer netlist

# the kit's PCell library writes its preprocessed modules under a fixed name in the temporary
# folder and deletes them after loading, so two layouts built at once (signoff builds its layout
# faults side by side) can lose each other's file. Each build gets a temporary folder of its own
layout: venv tools netlist
	folder=$$(mktemp -d) && TMPDIR=$$folder klayout -zz -r layout/k1.py; status=$$?; rm -rf "$$folder"; exit $$status

guard-ring: venv
	$(PYTHON) layout/checks/guard_ring.py build/gds/k1.gds --cell k1 --pair k1_pair

latchup: venv
	$(PYTHON) layout/checks/latchup.py build/gds/k1.gds --cell k1

lvs-kit: venv tools layout
	bash layout/lvs_kit.sh

op-check: venv
	$(PYTHON) -m pytest -q tests/test_k1_operating_point.py

signoff: venv tools netlist layout
	signoff run signoff/detector.toml

# sizing library. compare needs the sign-off run's figures (make signoff) and its own Monte
# Carlo run, which uses a seed of its own. mc-full gives each corner a seed of its own, so that
# its three corners are three confirmations and not one
COMPARE_SEED := 4242
COMPARE_SAMPLES := 60
MC_FULL_SAMPLES := 200
MC_FULL_SEEDS := tt:5151 ss_hot:6262 ff_cold:7373
SIGNOFF_VALUES := build/signoff/detector/spec/values.csv
JOBS ?= $(shell nproc)

gmid: venv
	$(PYTHON) -m sizer gmid --plot

predict: gmid
	$(PYTHON) -m sizer predict --verbose
	$(PYTHON) -m sizer predict --sizes design/sizes.optimised.toml --out build/predict/k1_optimised.csv

optimise: gmid
	$(PYTHON) -m sizer optimise k1

compare-offset: venv netlist
	signoff sim signoff/detector.toml offset --schematic --corner tt --samples $(COMPARE_SAMPLES) \
		--seed $(COMPARE_SEED) --out build/compare/offset_tt -j $(JOBS)

compare-optimised: venv
	$(PYTHON) -m sizer netlist --sizes design/sizes.optimised.toml --out build/optuna/k1.spice
	signoff sim signoff/k1_optimised.toml offset --schematic --corner tt --samples $(COMPARE_SAMPLES) \
		--seed $(COMPARE_SEED) --out build/compare/optimised_tt -j $(JOBS)

# the slopes take K1's ramp delays and the filter node capacitance from the sign-off run. the
# detector's capacitor slope and the detector current are compared on their own, and each fails
# the target only once signoff/pending no longer lists its proof. a figure that the sign-off run
# does not hold yet is printed as missing and gates in the same way. every table is printed
# whatever the ones before it give
SLOPE_PROOF := unbuilt:proof:slope_prediction
CAPACITOR_FIGURES := capacitor_slope
CAPACITOR_EDGES := edge=10n,50n,100n
CURRENT_FIGURES := detector_current
CURRENT_PROOF := unbuilt:proof:current_prediction

compare: gmid compare-offset
	$(PYTHON) -m sizer predict --verbose --slopes $(SIGNOFF_VALUES)
	@status=0; \
	$(PYTHON) -m sizer compare --signoff $(SIGNOFF_VALUES) --figures k1_current,k1_threshold,charge_slope \
		|| status=1; \
	$(PYTHON) -m sizer compare --signoff $(SIGNOFF_VALUES) --figures $(CAPACITOR_FIGURES) --at $(CAPACITOR_EDGES) \
		--offset '' --pending $(SLOPE_PROOF) || status=1; \
	$(PYTHON) -m sizer compare --signoff $(SIGNOFF_VALUES) --figures $(CURRENT_FIGURES) \
		--offset '' --pending $(CURRENT_PROOF) || status=1; \
	exit $$status

# outside CI: the accumulated pair of the front end and the charge circuit at five corners, and
# its slopes against the predictions, which take K1's delays from a sign-off run (make signoff)
PAIR_FIGURES := pair_slope_10,pair_slope_50,pair_slope_100
PAIR_VALUES := build/pair/spec/values.csv

pair: gmid netlist
	signoff sim signoff/pair.toml pair --out build/pair -j $(JOBS)
	$(PYTHON) -m sizer predict --verbose --slopes $(SIGNOFF_VALUES)
	$(PYTHON) -m sizer compare --signoff $(PAIR_VALUES) --figures $(PAIR_FIGURES) --offset ''

# outside CI: the transient settings of the detector benches, 34 transitions at tt with the
# extracted K1 at each setting (doc/detector.rst)
settings-study: venv netlist
	signoff extract signoff/detector.toml k1
	$(PYTHON) benches/study/settings.py --out build/study/settings -j $(JOBS)

# outside CI: the offset prediction against 200 samples at tt and the two extreme corners, and the
# optimised sizes against their own 60-sample run at tt. both tables are printed whatever the
# first one gives
mc-full: predict netlist compare-optimised
	for run in $(MC_FULL_SEEDS); do \
		corner=$${run%%:*}; seed=$${run##*:}; \
		signoff sim signoff/detector.toml offset --schematic --corner $$corner --samples $(MC_FULL_SAMPLES) \
			--seed $$seed --out build/mc_full/offset_$$corner -j $(JOBS) || exit 1; \
	done
	@status=0; \
	$(PYTHON) -m sizer compare --label design --signoff "" --samples $(MC_FULL_SAMPLES) \
		--offset build/mc_full/offset_tt/spec/values.csv --offset build/mc_full/offset_ss_hot/spec/values.csv \
		--offset build/mc_full/offset_ff_cold/spec/values.csv || status=1; \
	$(PYTHON) -m sizer compare --label optimised --predictions build/predict/k1_optimised.csv \
		--signoff build/compare/optimised_tt/spec/values.csv --figures k1_current,k1_threshold --corners tt \
		--offset build/compare/optimised_tt/spec/values.csv || status=1; \
	exit $$status

# outside CI: the pulse bench with the filter nodes buffered ideally and ideal selectors around the
# K1 schematic, the least width difference that followers after the selectors could give
followers-study: venv netlist
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/followers_study.toml pulse --schematic --corner $$corner \
			--out build/study/followers_$$corner -j 1 || exit 1; \
	done

# outside CI: K1 alone behind ideal differentiators at five corners, then the pulse bench with
# K1's bias consumers held ideally and with an ideal voff
polarity-study: venv netlist
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim signoff/polarity_study.toml k1_polarity --schematic --corner $$corner \
			--out build/study/polarity_k1_$$corner -j 1 || exit 1; \
	done
	$(PYTHON) benches/study/ideal_bias.py netlist/k1.spice build/study/k1_ideal_bias.spice
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/polarity_study.toml pulse --schematic --corner $$corner -D k1=build/study/k1_ideal_bias.spice \
			--out build/study/polarity_ideal_bias_$$corner -j 1 || exit 1; \
		signoff sim signoff/polarity_study.toml pulse --schematic --corner $$corner \
			-D reference=benches/study/reference_ideal.spice --out build/study/polarity_ideal_voff_$$corner -j 1 || exit 1; \
	done

# pytest exits 5 when it collected no test
test: venv tools
	@status=0; $(PYTHON) -m pytest tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest found no test to run" >&2; exit 1; fi; \
	exit $$status

clean:
	rm -rf build
