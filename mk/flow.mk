# sp4t_sequencer through the stock OpenROAD flow, outside sign-off

export FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_WORK = build/flow
FLOW_GDS = $(FLOW_WORK)/results/ihp-sg13g2/sp4t_sequencer/base/6_final.gds

.PHONY: flow flow-layout

flow:
	$(TCLSH) scripts/flow.tcl -work $(FLOW_WORK) -cores $(FLOW_CORES)

# picture of the routed block, from the last make flow
flow-layout:
	@test -f $(FLOW_GDS) || { echo "no routed sequencer in $(FLOW_WORK): run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py $(FLOW_GDS) $(FLOW_WORK)/sp4t_sequencer_layout.png
