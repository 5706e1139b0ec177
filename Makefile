# Magic's kit rc file, xschem and signoff read these from the environment
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
TMPDIR ?= /tmp
export PDK_ROOT PDK FLOW_HOME TMPDIR
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
NETDIR := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home

LEAVES := unit_cell half_cell quarter_cell switch_driver clock_inverter bias_gen
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)

RTL := rtl/dem_lfsr.sv rtl/dem_rotator.sv rtl/dem_subarray_select.sv rtl/dem_delay_equalizer.sv rtl/dem_encoder.sv
COSIM_SO := $(BUILD)/dem_encoder_cosim.so

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_GDS := $(BUILD)/layout/unit_array.gds
DRIVER_ROW_GDS := $(BUILD)/layout/driver_row.gds

CONFIG := signoff/caddis_nest.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the configurations of single blocks, which CI runs beside the DAC's
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
# PARALLEL RUNS
# One a core, within the free memory less the lanes' reserve, at the largest whole-core
# ngspice run's measured size plus 15 % (RUN_KB, README's run-time table). The reserve
# holds 2 GiB for the tests and the unit array's lane, and the driver row's lane, which
# runs its three corners at once, because one corner of its bench takes 40 to 53 minutes in CI,
# each at its own largest run (3.14 GB) plus 15 % (ROW_RUN_KB).
RUN_KB ?= 3390000
ROW_RUN_KB := 3610000
ROW_LANE_JOBS := 3
RESERVE_KB := $(shell echo $$((2097152 + $(ROW_LANE_JOBS) * $(ROW_RUN_KB))))
JOBS ?= $(shell awk -v cores=$$(nproc) -v run=$(RUN_KB) -v reserve=$(RESERVE_KB) '/^MemAvailable/ {jobs = int(($$2 - reserve) / run); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)
BENCH ?= sine
CORNER ?= tt

# PYTHON
# Every Python step runs from a virtual environment under build/, made from whichever
# python3 is found first, because a system Python may refuse pip installs (PEP 668).
# signoff's benches inherit PATH, so their python3 is this one too.
VENV := $(abspath $(BUILD))/venv
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(VENV)

.PHONY: all deps netlists cosim layout test sim crossings clean

all: netlists cosim layout

netlists: $(NETLISTS)

# one xschem run a leaf, with its own HOME so that parallel runs do not collide
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETDIR)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

cosim: $(COSIM_SO)

# vlnggen names the library after its only .v argument, the wrapper. It exits 0
# even when Verilator or g++ fails, so the old library is removed first and the
# new one checked. Compiler flags are cleared to keep Verilator's own -Os build.
$(COSIM_SO): $(RTL) rtl/dem_encoder_cosim.v
	@mkdir -p $(BUILD)/vlnggen
	rm -f $@ $(BUILD)/vlnggen/dem_encoder_cosim.so
	cd $(BUILD)/vlnggen && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u MAKEFLAGS \
	  ngspice vlnggen $(CURDIR)/rtl/dem_encoder_cosim.v $(addprefix $(CURDIR)/,$(RTL))
	@test -f $(BUILD)/vlnggen/dem_encoder_cosim.so || { echo "vlnggen built no dem_encoder_cosim.so"; exit 1; }
	cp $(BUILD)/vlnggen/dem_encoder_cosim.so $@

layout: $(LAYOUT_GDS) $(DRIVER_ROW_GDS)

# The script reads its device sizes from the leaf schematics. Magic stays at its
# prompt after a script error, so stdin is closed and the GDS is checked.
$(LAYOUT_GDS): layout/unit_array.tcl layout/row_order.tcl xschem/unit_cell.sch xschem/half_cell.sch xschem/quarter_cell.sch
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/unit_array.tcl </dev/null
	@test -f $@ || { echo "layout/unit_array.tcl wrote no $@"; exit 1; }

# The driver cell and the clock inverter are drawn from their netlists.
$(DRIVER_ROW_GDS): layout/driver_row.tcl layout/row_order.tcl $(NETDIR)/switch_driver.spice $(NETDIR)/clock_inverter.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/driver_row.tcl </dev/null
	@test -f $@ || { echo "layout/driver_row.tcl wrote no $@"; exit 1; }

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "no python3 on the PATH"; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The DAC's configuration runs JOBS at once. Beside it run the tests and one lane for each
# single block's configuration, one run at a time each but the driver row's three; their logs
# follow the DAC's report, and any failure fails the target.
test: deps all
	@echo "signoff runs $(JOBS) at once, and beside it the tests and $(words $(SIDE_CONFIGS)) single-block lanes"
	@python3 -m pytest -q tests > $(BUILD)/tests.log 2>&1 & tests=$$!; \
	lanes=""; \
	for config in $(SIDE_CONFIGS); do \
	  lane_jobs=1; [ "$$(basename $$config .toml)" = driver_row ] && lane_jobs=$(ROW_LANE_JOBS); \
	  signoff run -j $$lane_jobs $$config > $(BUILD)/lane_$$(basename $$config .toml).log 2>&1 & lanes="$$lanes $$!"; \
	done; \
	signoff run -j $(JOBS) $(CONFIG); main=$$?; \
	wait $$tests; tests_status=$$?; \
	lanes_status=0; \
	for lane in $$lanes; do wait $$lane || lanes_status=1; done; \
	echo "== tests =="; cat $(BUILD)/tests.log; \
	for config in $(SIDE_CONFIGS); do \
	  echo "== $$config =="; cat $(BUILD)/lane_$$(basename $$config .toml).log; \
	done; \
	test $$tests_status -eq 0 && test $$main -eq 0 && test $$lanes_status -eq 0

sim: deps all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,ff_passives_high,ss_passives_low
crossings: deps all
	signoff sim crossings/caddis_nest_crossings.toml noise step --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
