# TRIM LOGIC THROUGH THE KIT'S OPENROAD FLOW
FLOW_BUILD := build/flow
FLOW_CORES ?= 2
FLOW_INPUTS := rtl/mpd_trim_sar.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/mpd_trim_sar/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
LOGIC_PNG := doc/logic_routed.png

.PHONY: flow logic-png

flow: $(FLOW_BUILD)/flow.done

# The stock flow does not see changes to its configuration, so every run starts empty.
$(FLOW_BUILD)/flow.done: $(FLOW_INPUTS)
	rm -rf $(FLOW_BUILD)
	sh flow/run.sh $(FLOW_BUILD) $(FLOW_CORES)
	touch $@

logic-png: $(FLOW_BUILD)/flow.done
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=$(LOGIC_PNG) -r flow/routed_png.py
