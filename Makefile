# ----------------------------------------------------------------------------
# Makefile   hensd netlists, benches and tests
# ----------------------------------------------------------------------------

CELLS    := bias_gen input_stage fvf_integrator iref_dac comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/hensd.toml
CORNERS  := tt_1v80_27 ss_1v62_m20 ff_1v98_85
CORNER   ?= $(CORNERS)
PYTHON   ?= python3

.PHONY: all netlists core typ corners mc crossings test pytest signoff pending clean

all: netlists

# ---- netlists from the schematics -------------------------------------------

netlists: $(NETLISTS)

# Several xschem runs that start in the same second can exit with no netlist
# unless undo is kept in memory, and a HOME without .xschem fails the same way.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# ---- drawn core ------------------------------------------------------------

LAYOUT  := build/layout/fvf_integrator.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic keeps running on a script error unless its input is closed, and an old
# GDS would then pass for a new one.
$(LAYOUT): layout/fvf_integrator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

core: netlists $(LAYOUT)
	signoff run signoff/core.toml

# ---- benches ---------------------------------------------------------------

typ: netlists $(LAYOUT)
	signoff sim $(CONFIG) dc3 --corner tt_1v80_27 --samples 0

BENCHES := dc3 range overload noise fvf_loop mirror power testmode comparator_tran iref_dac_tran input_stage_dc

corners: netlists $(LAYOUT)
	rm -rf build/corners
	ONLY="$(CORNER)" bench/sweep.sh corners build/corners $(BENCHES)
	$(PYTHON) -m hensd.crossings build/corners build/corners.rst --title "hensd corner runs"
	@cat build/corners.rst
	@! ls build/corners/*.failed 2>/dev/null

mc: netlists $(LAYOUT)
	signoff sim $(CONFIG) dc3 --corner tt_1v80_27 --samples 8

# Each block's shortest bench once at each crossing of the corners, outside CI
CROSSING_BENCHES := comparator_tran iref_dac_tran input_stage_dc mirror fvf_loop range

crossings: netlists $(LAYOUT)
	rm -rf build/crossings
	bench/sweep.sh crossings build/crossings $(CROSSING_BENCHES)
	$(PYTHON) -m hensd.crossings build/crossings doc/crossings.rst

# ---- tests -----------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists $(LAYOUT)
	signoff run $(CONFIG)
	signoff run signoff/core.toml

pending:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
