# ------------------------------------------------------------------------------
# Makefile  waspcal build, benches and sign-off
# ------------------------------------------------------------------------------
CONFIG  := signoff/waspcal.toml
CORNER  ?= ss
PYTHON  ?= python3
VVP     := build/logic/waspcal_cosim.vvp
RTL     := $(wildcard rtl/*.sv)

.PHONY: all logic-build typ corners trim test pytest signoff mc core model inl logic clean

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
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) ramp --corner ss
	signoff sim $(CONFIG) ramp --corner ff

trim: logic-build
	$(PYTHON) benches/trim_flow.py $(CORNER)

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
mc core model inl logic:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
