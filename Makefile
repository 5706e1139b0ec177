PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
NETDIR := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home

LEAVES := unit_cell half_cell quarter_cell switch_driver clock_inverter bias_gen
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)

RTL := rtl/dem_lfsr.sv rtl/dem_rotator.sv rtl/dem_subarray_select.sv rtl/dem_delay_equalizer.sv rtl/dem_encoder.sv
COSIM_SO := $(BUILD)/dem_encoder_cosim.so

CONFIG := signoff/caddis_nest.toml
BENCH ?= sine
CORNER ?= tt

.PHONY: all netlists cosim test sim signoff clean

all: netlists cosim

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

test: all
	python3 -m pytest -q tests
	signoff run $(CONFIG)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
