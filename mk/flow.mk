.PHONY: flow

# the logic through the kit's OpenROAD flow, in build/flow
flow:
	flow/run_flow.sh
