CONFIG := signoff/pheldo.toml
CORNERS := tt slow fast
SYSTEM_BENCHES := typical calibration startup_en_high calibration_code16 brownout brownout_short dip_in_search \
  sleep dvdd_absent wake wake_low_vin dvdd_loss
LOOP_BENCHES := offset stability load_step psrr temperature_drift noise
BLOCK_BENCHES := bias vin_monitor vin_ok_stretch dvdd_detector comparator level_shifters logic_smoke load core

PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

include mk/logic.mk
include mk/flow.mk

.PHONY: all generated typical plots datasheet-plots corners mc blocks crossings layout layout-image test signoff signoff-core pytest clean

all: logic generated

# regular netlists typed out by script, compared with the committed copies by signoff
generated: build/generated/trim_dac.spice

build/generated/trim_dac.spice: tools/gen_trim_dac.py
	@mkdir -p $(@D)
	python3 tools/gen_trim_dac.py $@

# the drawn core: Magic writes the GDS, EXTBlock is added over the rppd bodies
build/gds/ea_core.gds: layout/ea_core.tcl layout/draw.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	@rm -f build/gds/ea_core.raw.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ea_core.tcl </dev/null > build/gds/magic.log 2>&1
	$(PYTHON_EXE) layout/add_extblock.py build/gds/ea_core.raw.gds $@

build/extracted/ea_core.spice: build/gds/ea_core.gds
	signoff extract signoff/ea_core.toml ea_core

# every other drawn block: Magic writes the GDS, and signoff/CELL.toml extracts it
DRAWN := ea_core pass_stage comparator

# the netlist that the regulator's benches simulate: Magic's, except the pass stage's with its parallel fingers
# merged, since its 60 pass fingers stopped whole-circuit decks with a too small timestep at the monitor's trip
SIMULATED_NETLIST = $(if $(filter pass_stage,$(1)),build/extracted/pass_stage_merged.spice,build/extracted/$(1).spice)
SIMULATED_NETLISTS := $(foreach cell,$(DRAWN),$(call SIMULATED_NETLIST,$(cell)))

build/extracted/pass_stage_merged.spice: build/extracted/pass_stage.spice tools/merge_fingers.py
	python3 tools/merge_fingers.py $< $@ --cell pass_stage

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/$*.toml $*

# the hv bound of the whole-circuit decks, typed out with the extracted blocks in place of their schematics
build/generated/max_hv.spice: tools/gen_max_hv.py $(wildcard analog/*.spice) benches/include/system.spice \
  $(SIMULATED_NETLISTS)
	@mkdir -p $(@D)
	python3 tools/gen_max_hv.py $@ $(foreach cell,$(DRAWN),--drawn $(cell)=$(call SIMULATED_NETLIST,$(cell)))

# the rail excursion of the same decks, typed out the same way
build/generated/rails.spice: tools/gen_rails.py tools/gen_max_hv.py $(wildcard analog/*.spice) benches/include/system.spice \
  $(SIMULATED_NETLISTS)
	@mkdir -p $(@D)
	python3 tools/gen_rails.py $@ $(foreach cell,$(DRAWN),--drawn $(cell)=$(call SIMULATED_NETLIST,$(cell)))

# what every bench of the regulator needs: the logic image and the drawn core
SIMULATED := all build/generated/max_hv.spice build/generated/rails.spice

layout: build/generated/max_hv.spice build/generated/rails.spice
	@for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml --only drc,lvs,pex || exit 1; \
	  $(PYTHON_EXE) tools/layout_rules.py build/gds/$$cell.gds || exit 1; \
	done

layout-image: $(DRAWN:%=build/gds/%.gds)
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/render.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; \
	done

typical: $(SIMULATED)
	signoff sim $(CONFIG) typical --corner tt

# datasheet curves from the typical run at tt (needs matplotlib)
plots: typical
	python3 tools/plot_typical.py build/signoff/pheldo.sim.typical/spec/typical/tt/typical_waves.txt doc/img

# datasheet curves at tt, PSRR also at slow and fast; the output error comes from the values of a signoff run
ERROR_VALUES ?= build/signoff/pheldo/spec/values.csv

datasheet-plots: $(SIMULATED)
	signoff sim $(CONFIG) plot_loop_gain --corner tt --at iload=1e-4,1e-2 --out build/datasheet/loop_gain
	signoff sim $(CONFIG) plot_psrr --corner tt,slow,fast --out build/datasheet/psrr
	signoff sim $(CONFIG) plot_load_step --corner tt --out build/datasheet/load_step
	python3 tools/plot_datasheet.py --loop-gain build/datasheet/loop_gain --psrr build/datasheet/psrr \
	  --load-step build/datasheet/load_step --errors $(ERROR_VALUES) --out doc/img

corners: $(SIMULATED)
	@for corner in $(CORNERS); do \
	  for bench in $(SYSTEM_BENCHES) $(LOOP_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mc: $(SIMULATED)
	@for corner in $(CORNERS); do \
	  for bench in model temperature_drift; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 20 || exit 1; \
	  done; \
	done

blocks: $(SIMULATED)
	@for corner in $(CORNERS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# every block, whole-circuit and loop bench once at the crossings of the specification's ranges, outside CI
crossings: $(SIMULATED)
	python3 tools/crossings.py

pytest:
	python3 -m pytest -q tests

# the model against the transistors at one corner, and its yield at the slow corner over 2.5 to 3.6 V
model: $(SIMULATED)
	signoff sim $(CONFIG) model --corner tt --samples 20

yield: $(SIMULATED)
	python3 -m model.supply_yield --runs build/yield

signoff: $(SIMULATED)
	signoff run $(CONFIG)

signoff-core: $(DRAWN:%=build/gds/%.gds)
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

# the command that CI runs; the layout comes first, since every loop bench simulates the extracted core
test: all layout pytest logic-test signoff signoff-core
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
