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
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/mdac1.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic-build layout typ corners mc crossed trim timestep test pytest signoff core model inl logic clean

all: logic-build

# ------------------------------------------------------------------------------
# Logic for the co-simulation
# ------------------------------------------------------------------------------
logic-build: $(VVP)

$(VVP): $(RTL) benches/cosim/waspcal_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $(RTL) benches/cosim/waspcal_cosim.sv

# ------------------------------------------------------------------------------
# Drawn stage-1 core
# ------------------------------------------------------------------------------
layout: $(LAYOUT)

$(LAYOUT): layout/mdac1.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mdac1.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	if grep -q "^Error" build/layout/magic.log || ! test -s $@; then \
	  grep -m5 "^Error" build/layout/magic.log; rm -f $@; echo "layout/mdac1.tcl failed"; exit 1; fi

core: logic-build $(LAYOUT)
	signoff run signoff/mdac1.toml
	signoff sim $(CONFIG) settle1 ota1_loop trim --corner tt,ss,ff
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/mdac1.png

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
test: logic-build $(LAYOUT)
	bash tests/logic/run.sh
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------
model inl logic:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
