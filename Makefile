PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

CORES ?= $(shell nproc)
CROSSINGS ?= alpsar:comparator_char alpsar:model alpsar:stress cdac:array alpsar:dc
CROSSING_JOBS ?= 3

.PHONY: all netlists rtl synth layout placement plots flow control-layout test check crossings mismatch-corners duty-40 demo clean

all: netlists rtl synth layout

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@

# CONTROL FOR D_COSIM
rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $(RTL) \
	  -l $(STDCELL)/verilog/sg13g2_udp.v -l $(STDCELL)/verilog/sg13g2_stdcell.v \
	  2> build/rtl/iverilog.log || { cat build/rtl/iverilog.log; exit 1; }

# SYNTHESIZED CONTROL
synth: build/synth/sar_ctrl.spice

build/synth/sar_ctrl.spice: $(RTL) synth/sar_ctrl.ys synth/verilog_to_spice.py
	@mkdir -p $(@D)
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/stdcell_typ.lib
	yosys -q -s synth/sar_ctrl.ys -l build/synth/yosys.log
	$(PYTHON) synth/verilog_to_spice.py build/synth/sar_ctrl.v $(STDCELL)/spice/sg13g2_stdcell.spice > $@

# DRAWN ARRAY
layout: build/layout/cdac.gds

build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl > build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@test -s $@

# Placement picture of the drawn array, committed under doc/
placement: build/layout/cdac.gds
	$(PYTHON) doc/cdac_placement.py build/layout/cdac.gds doc/cdac_placement.png

# CONTROL THROUGH THE STOCK FLOW
# The flow works in build/flow; the sign-off bench runs the same script in its own folder.
CONTROL_GDS := build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.gds

flow:
	$(PYTHON) flow/run.py

$(CONTROL_GDS): $(RTL) $(wildcard flow/*)
	$(PYTHON) flow/run.py

# Picture of the routed control, committed under doc/
control-layout: $(CONTROL_GDS)
	$(PYTHON) doc/control_layout.py $(CONTROL_GDS) doc/control_layout.png

# Datasheet plots from the last sign-off run, committed under doc/
plots:
	$(PYTHON) doc/datasheet_plots.py build/signoff/alpsar doc

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each with every core, so that the small ones fill the
# gaps of the large one. Each log is printed once its run has ended. times writes to a file,
# because in a pipe it would run in a subshell and report no children.
check: test
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(CORES) > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  cat build/check/$${entry#*:}.log; \
	done; \
	$(PYTHON) .ci/run_times.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	times > build/check/times.txt; \
	tail -n 1 build/check/times.txt | awk '{ split($$1, user, "m"); split($$2, kernel, "m"); \
	  printf "  %8.1f min  CPU time of every sign-off run, user and system\n", user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60 }'; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# RUNS OUTSIDE CI
crossings: all
	$(PYTHON) doc/crossings.py crossings -j $(CROSSING_JOBS) $(CROSSINGS)

mismatch-corners: all
	$(PYTHON) doc/crossings.py mismatch -j $(CROSSING_JOBS)

duty-40: all
	$(PYTHON) doc/crossings.py duty

demo: all
	signoff sim signoff/alpsar.toml demo --corner tt

clean:
	rm -rf build
