LOGIC_BUILD := build/logic
LOGIC_RTL := $(wildcard rtl/*.sv)

.PHONY: logic logic-test

logic: $(LOGIC_BUILD)/pheldo_ctrl.vvp

# image for the d_cosim instance in benches/include/logic.spice
$(LOGIC_BUILD)/pheldo_ctrl.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s pheldo_ctrl_cosim -o $@ $(LOGIC_RTL)

logic-test:
	@mkdir -p $(LOGIC_BUILD)
	@tests/logic/run_logic.sh > $(LOGIC_BUILD)/figures.txt || { rm -f $(LOGIC_BUILD)/figures.txt; exit 1; }
	@cat $(LOGIC_BUILD)/figures.txt
	@awk '$$3 != 0 { bad = 1 } END { exit bad }' $(LOGIC_BUILD)/figures.txt
