# ------------------------------------------------------------------------------
# Makefile  waspcal build, benches and sign-off
# ------------------------------------------------------------------------------
CONFIG  := signoff/waspcal.toml
CORNER  ?= ss
CROSSED_CORNERS := ss_hot,ff_low,ss_lowrc,ff_highrc
CROSSED_BENCHES := ota1_loop ota2_loop ota3_loop comparator comparator2 vcm_gates backend backend_saves \
                   bootstrap_track clkgen_gap settle1 residue_offset
PYTHON  ?= python3
VVP     := build/logic/waspcal_cosim.vvp
RTL     := $(wildcard rtl/*.sv)

.PHONY: all logic-build typ corners mc crossed trim timestep test pytest signoff core model inl logic clean

all: logic-build

# ------------------------------------------------------------------------------
# Logic for the co-simulation
# ------------------------------------------------------------------------------
logic-build: $(VVP)

$(VVP): $(RTL) benches/cosim/waspcal_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $(RTL) benches/cosim/waspcal_cosim.sv

# ------------------------------------------------------------------------------
# Whole-converter runs on transistors
# ------------------------------------------------------------------------------
typ: logic-build
	signoff sim $(CONFIG) ramp --corner tt

corners: logic-build
	signoff sim $(CONFIG) ramp --corner tt,ss,ff

mc: logic-build
	signoff sim benches/mc.toml ramp --corner tt

crossed:
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 5

trim: logic-build
	$(PYTHON) benches/trim_flow.py $(CORNER)

timestep: logic-build
	$(PYTHON) benches/timestep.py $(RUNS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: logic-build
	bash tests/logic/run.sh
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------
core model inl logic:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
