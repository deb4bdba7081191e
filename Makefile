IVERILOG ?= iverilog
SIGNOFF ?= signoff

CONFIG = signoff/taper_slope.toml
RTL = rtl/taper_slope_cosim.sv rtl/taper_slope_ctrl.sv

# the model, its tests and signoff's command benches run on the pinned packages of the project's venv
VENV = build/venv
PYTHON = $(VENV)/bin/python
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: build venv gds layout typ corners test check clean

build: build/taper_slope_ctrl.vvp

build/taper_slope_ctrl.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

VENV_STAMP = $(VENV)/installed

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# magic exits 0 after a script error, so the old GDS is removed first and its absence fails the target
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

GDS = build/gds/integrator.gds

gds:
	rm -f $(GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl < /dev/null
	test -s $(GDS)

# drawn once for the targets that simulate the extracted core; `make gds` redraws it
$(GDS): layout/integrator.tcl
	$(MAKE) gds

layout: gds
	$(SIGNOFF) run signoff/integrator.toml
	$(MAKE) corners

# one fast-range conversion of +0.35 V at typical
typ: build $(GDS)
	$(SIGNOFF) sim $(CONFIG) conv_p350 --corner tt --samples 0 --out build/typ

# three inputs at every corner, then the seeded mismatch samples at typical
corners: build $(GDS)
	$(SIGNOFF) sim $(CONFIG) conv_m300 conv_p020 conv_p350 --corner tt,ss_cold,ff_hot --samples 0 --out build/corners
	$(SIGNOFF) sim $(CONFIG) conv_p020 conv_p350 --corner tt --samples 5 --out build/mismatch

# block benches at the crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS = benches/crossings.toml
CROSSING_CORNERS = ss_cold ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high ff_hot_passives_high_1v9
CROSSING_BENCHES = opamp_ac comparator_decision switch_ron reset_settling noise drive_release
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner)/spec/table.md))

.PHONY: crossings

# every run goes ahead when one fails or misses a row, so the table shows all of them
# the crossing benches need no controller build
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) -k -j2 $(CROSSING_RUNS); status=$$?; \
	{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	  echo "|---|---|---|---|---|---|---|---|"; \
	  for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    tail -n +3 build/crossings/$$bench.$$corner/spec/table.md 2>/dev/null || \
	    echo "| $$bench | | | | $$corner | | | no figure |"; \
	  done; done; } > build/crossings/table.md; \
	cat build/crossings/table.md; exit $$status

build/crossings/%/spec/table.md:
	$(SIGNOFF) sim $(CROSSINGS) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 1 --out build/crossings/$*

# the behavioural model by hand, on the block runs of one model bench at CORNER; plots go under build/model
CORNER ?= tt
MODEL_BLOCKS = build/model/spec/model/$(CORNER)/blocks.json

.PHONY: model nmrr

$(MODEL_BLOCKS): $(GDS) $(VENV_STAMP)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/model

model: $(MODEL_BLOCKS) $(VENV_STAMP)
	$(PYTHON) -m model --blocks $(MODEL_BLOCKS) --plots build/model/plots $(ARGS)

nmrr: $(MODEL_BLOCKS) $(VENV_STAMP)
	$(PYTHON) -m model --blocks $(MODEL_BLOCKS) --plots build/model/plots --nmrr $(ARGS)

test: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the pending list; a FAIL or ERROR of any one fails the target
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: build test gds $(VENV_STAMP)
	status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
