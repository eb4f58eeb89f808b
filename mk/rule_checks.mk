# OWN CHECKS OF LU.b AND WIDE-METAL SPACING
PYTHON ?= python3
RULE_CHECKS_GDS := build/layout/mpd_core.gds

.PHONY: rule-checks

# The GDS is remade by its own rule in mk/layout.mk when the drawing scripts change.
rule-checks: $(RULE_CHECKS_GDS) $(LEAF_GDS)
	$(PYTHON) layout/rule_checks.py $(RULE_CHECKS_GDS) mpd_core
	for leaf in $(LEAVES); do $(PYTHON) layout/rule_checks.py $(LAYOUT_BUILD)/$$leaf.gds $$leaf || exit 1; done
