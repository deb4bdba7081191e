IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff

CONFIG = signoff/taper_slope.toml
RTL = rtl/taper_slope_cosim.sv rtl/taper_slope_ctrl.sv

.PHONY: build typ corners test check clean

build: build/taper_slope_ctrl.vvp

build/taper_slope_ctrl.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# one fast-range conversion of +0.35 V at typical
typ: build
	$(SIGNOFF) sim $(CONFIG) conv_p350 --corner tt --samples 0 --out build/typ

# three inputs at every corner, then the seeded mismatch samples at typical
corners: build
	$(SIGNOFF) sim $(CONFIG) conv_m300 conv_p020 conv_p350 --corner tt,ss_cold,ff_hot --samples 0 --out build/corners
	$(SIGNOFF) sim $(CONFIG) conv_p020 conv_p350 --corner tt --samples 5 --out build/mismatch

test:
	$(PYTHON) -m pytest -q tests

check: build test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
