CONFIG := signoff/pheldo.toml
CORNERS := tt slow fast
SYSTEM_BENCHES := typical calibration startup_en_high calibration_code16 brownout
LOOP_BENCHES := offset stability load_step psrr temperature_drift
BLOCK_BENCHES := bias vin_monitor comparator level_shifters logic_smoke

include mk/logic.mk

.PHONY: all generated typical plots corners mc blocks test signoff pytest clean

all: logic generated

# regular netlists typed out by script, compared with the committed copies by signoff
generated: build/generated/trim_dac.spice

build/generated/trim_dac.spice: tools/gen_trim_dac.py
	@mkdir -p $(@D)
	python3 tools/gen_trim_dac.py $@

typical: all
	signoff sim $(CONFIG) typical --corner tt

# datasheet curves from the typical run at tt (needs matplotlib)
plots: typical
	python3 tools/plot_typical.py build/signoff/pheldo.sim.typical/spec/typical/tt/typical_waves.txt doc/img

corners: all
	@for corner in $(CORNERS); do \
	  for bench in $(SYSTEM_BENCHES) $(LOOP_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mc: all
	@for corner in $(CORNERS); do \
	  for bench in calibration offset temperature_drift; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 20 || exit 1; \
	  done; \
	done

blocks: all
	@for corner in $(CORNERS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the command that CI runs
test: all pytest logic-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
