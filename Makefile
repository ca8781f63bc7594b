PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all venv tools netlist layout guard-ring lvs-kit op-check signoff test clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt scripts/setup_venv.sh
	bash scripts/setup_venv.sh $(VENV)

tools:
	bash scripts/setup_tools.sh

# rebuilt on every call, so a fresh clone never keeps a stale netlist by its timestamps
netlist: venv
	$(PYTHON) -m sizer netlist

layout: venv tools netlist
	klayout -zz -r layout/k1.py

guard-ring: venv
	$(PYTHON) layout/checks/guard_ring.py build/gds/k1.gds --cell k1 --pair k1_pair

lvs-kit: venv tools layout
	bash layout/lvs_kit.sh

op-check: venv
	$(PYTHON) -m pytest -q tests/test_k1_operating_point.py

signoff: venv tools netlist layout
	signoff run signoff/detector.toml

# pytest exits 5 when it collected no test
test: venv tools
	@status=0; $(PYTHON) -m pytest tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest found no test to run" >&2; exit 1; fi; \
	exit $$status

clean:
	rm -rf build
