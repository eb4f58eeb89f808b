# LAYOUT OF THE OP-AMP CORE AND THE DRAWN LEAVES
LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/mpd_core.gds
LEAVES := mpd_tgate mpd_midrail
LEAF_GDS := $(LEAVES:%=$(LAYOUT_BUILD)/%.gds)
LAYOUT_PNG := doc/mpd_core_layout.png
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LEAF_GDS)

# KLayout exits 0 when the script stops with an exception, so each recipe
# fails unless the script wrote its output anew.
$(LAYOUT_GDS): layout/mpd_core.py circuits/mpd_core.sp circuits/mpd_opamp.sp circuits/mpd_trim_dac.sp
	mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_GDS)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/mpd_core.py
	test -s $(LAYOUT_GDS) || { echo "layout/mpd_core.py wrote no $(LAYOUT_GDS): check PDK_ROOT ($(PDK_ROOT)) and the script's messages"; exit 1; }

$(LAYOUT_BUILD)/mpd_%.gds: layout/mpd_%.py circuits/mpd_%.sp
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<
	test -s $@ || { echo "$< wrote no $@: check PDK_ROOT ($(PDK_ROOT)) and the script's messages"; exit 1; }

layout-png:
	mkdir -p $(LAYOUT_BUILD)
	touch $(LAYOUT_BUILD)/png.before
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd png=$(LAYOUT_PNG) -r layout/mpd_core.py
	test $(LAYOUT_PNG) -nt $(LAYOUT_BUILD)/png.before || { echo "layout/mpd_core.py wrote no $(LAYOUT_PNG): check PDK_ROOT ($(PDK_ROOT)) and the script's messages"; exit 1; }
