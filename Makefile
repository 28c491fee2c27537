# ----------------------------------------------------------------------------
# Makefile   hensd netlists, benches and tests
# ----------------------------------------------------------------------------

CELLS    := bias_gen input_stage fvf_integrator iref_dac comparator stage2_bias transfer dac2 order_switches
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/hensd.toml
CORNERS  := tt_1v80_27 ss_1v62_m20 ff_1v98_85
CORNER   ?= $(CORNERS)
PYTHON   ?= python3

# The routed controller's netlist is also the power bench's idle controller,
# so it is named here, ahead of every rule that needs it.
FLOW_DIR     := build/flow
FLOW_NETLIST := $(FLOW_DIR)/results/sky130hd/test_controller/base/6_final.cdl
FLOW_SOURCES := rtl/test_controller.sv $(wildcard flow/*)

.PHONY: all netlists layout core typ corners mc model single crossings spectrum ripple selftest selftest-sim selftest-flow \
        datasheet test pytest signoff pending clean

all: netlists

# ---- netlists from the schematics -------------------------------------------

netlists: $(NETLISTS)

# Several xschem runs that start in the same second can exit with no netlist
# unless undo is kept in memory, and a HOME without .xschem fails the same way.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# ---- drawn leaves ----------------------------------------------------------

LAYOUT  := build/layout/fvf_integrator.gds
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic keeps running on a script error unless its input is closed, and an old
# GDS would then pass for a new one.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.magic.log; exit 1; }

# every drawn leaf
layout: $(LAYOUTS)

core: netlists $(LAYOUT)
	signoff run signoff/core.toml

# ---- benches ---------------------------------------------------------------

typ: netlists $(LAYOUTS)
	signoff sim $(CONFIG) dc3 --corner tt_1v80_27 --samples 0

BENCHES := dc3 range overload timing noise fvf_loop mirror supply return_level power testmode comparator_tran iref_dac_tran input_stage_dc \
           dc3_order2 overload_order2 mode_change transfer mirror_order2 fvf_loop_order2 vcm_load vcm_buffer
comma   := ,
empty   :=
space   := $(empty) $(empty)

corners: netlists $(LAYOUTS) $(FLOW_NETLIST)
	signoff sim $(CONFIG) $(BENCHES) --corner $(subst $(space),$(comma),$(strip $(CORNER))) \
	  --samples 0 -j 6 --out build/corners/all

# Benches bound at typical alone: five-level linearity, the controller's
# Icarus benches and its flow.
single: netlists $(LAYOUTS)
	signoff sim $(CONFIG) linearity selftest flow --corner tt_1v80_27 --samples 0 -j 3 \
	  --out build/single

# The model's parameters come from the block benches at the same corner.
model: netlists $(LAYOUTS)
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(strip $(CORNER))) \
	  --samples 0 -j 3 --out build/model

mc: netlists $(LAYOUTS)
	signoff sim $(CONFIG) dc3 --corner tt_1v80_27 --samples 8 -j 6 --out build/mc

# Each block's shortest bench once at each crossing of the corners, outside
# CI. The supply crossings cross a locked corner; the passive ones are corners
# of bench/crossings.toml.
CROSSING_BENCHES := comparator_tran iref_dac_tran input_stage_dc mirror fvf_loop range
CROSSING_RUN     := signoff sim --samples 0 -j 2

# The four crossings run side by side; a bench that fails shows in the table.
crossings: netlists $(LAYOUTS)
	rm -rf build/crossings
	$(CROSSING_RUN) $(CONFIG) $(CROSSING_BENCHES) --corner ss_1v62_m20 --at vdd=1.98 \
	  --out build/crossings/ss_1v62_m20_at_1v98 > /dev/null & \
	$(CROSSING_RUN) $(CONFIG) $(CROSSING_BENCHES) --corner ff_1v98_85 --at vdd=1.62 \
	  --out build/crossings/ff_1v98_85_at_1v62 > /dev/null & \
	$(CROSSING_RUN) bench/crossings.toml $(CROSSING_BENCHES) --corner ss_1v62_m20_rc_high \
	  --out build/crossings/ss_1v62_m20_rc_high > /dev/null & \
	$(CROSSING_RUN) bench/crossings.toml $(CROSSING_BENCHES) --corner ff_1v98_85_rc_low \
	  --out build/crossings/ff_1v98_85_rc_low > /dev/null & \
	wait
	$(PYTHON) -m hensd.crossings build/crossings doc/crossings.rst

# Transistor sine runs of 4096 clocks in each loop order, against the model's
# bitstream for the same input, outside CI. They run at tt_1v80_27 unless
# CORNER is given.
ORDER           ?= 1 2
SPECTRUM_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt_1v80_27)

spectrum: netlists $(LAYOUTS)
	signoff sim bench/spectrum.toml $(ORDER:%=spectrum_order%) \
	  --corner $(subst $(space),$(comma),$(strip $(SPECTRUM_CORNER))) --samples 0 -j 2 --out build/spectrum

# A 10 mV tone on vdd through the whole modulator at tt_1v80_27, in band and
# 5.6 kHz under the clock frequency, outside CI.
ripple: netlists $(LAYOUTS)
	signoff sim bench/ripple.toml ripple_band ripple_clock --corner tt_1v80_27 --samples 0 -j 2 \
	  --out build/ripple

# ---- test controller -------------------------------------------------------


selftest: selftest-sim selftest-flow

# Icarus benches, on a fresh bitstream from the model
selftest-sim:
	$(PYTHON) -m hensd.selftest --dir build/selftest

# The routed netlist is also the power bench's idle controller.
$(FLOW_NETLIST): $(FLOW_SOURCES)
	@mkdir -p $(FLOW_DIR)
	flow/run.sh $(FLOW_DIR) > $(FLOW_DIR)/flow.log 2>&1 || { tail -30 $(FLOW_DIR)/flow.log; exit 1; }

selftest-flow: $(FLOW_NETLIST)
	$(PYTHON) -m hensd.flow_report $(FLOW_DIR)

# ---- datasheet -------------------------------------------------------------

# Tables and plots from the runs under build/; a missing run stops it.
# SIGNOFF_RUN=build/signoff/hensd takes the corner, model, mc and single
# figures from a whole signoff run instead.
datasheet:
	$(PYTHON) -m hensd.datasheet $(if $(SIGNOFF_RUN),--signoff-run $(SIGNOFF_RUN))

# ---- tests -----------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

# each drawn leaf has a configuration of its own beside the core's
LEAF_CONFIGS := $(filter-out $(CONFIG) signoff/core.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists $(LAYOUTS) $(FLOW_NETLIST)
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	for config in $(LEAF_CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
