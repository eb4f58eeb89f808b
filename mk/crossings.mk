# CROSSING CORNERS, OUTSIDE CI
CROSSINGS_CONFIG := crossings/mpd_tia_crossings.toml
CROSSINGS_BUILD := build/crossings
CROSSING_CORNERS := ff_hot_low,ss_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := blk_bias blk_tgate blk_midrail blk_dac blk_latch headroom loop

.PHONY: crossings

# The trim bench runs on its own, because --samples makes the benches without
# sampled rows run mismatch copies that lack their at parameters. Both runs
# go ahead even when the first misses a row, and either miss fails the target.
crossings: layout
	mkdir -p $(CROSSINGS_BUILD)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
		--out $(CROSSINGS_BUILD)/blocks > $(CROSSINGS_BUILD)/blocks.log 2>&1; blocks=$$?; \
	cat $(CROSSINGS_BUILD)/blocks.log; \
	signoff sim $(CROSSINGS_CONFIG) trim --corner $(CROSSING_CORNERS) --samples 30 -j 2 \
		--out $(CROSSINGS_BUILD)/trim > $(CROSSINGS_BUILD)/trim.log 2>&1; trim=$$?; \
	cat $(CROSSINGS_BUILD)/trim.log; \
	test $$blocks -eq 0 && test $$trim -eq 0

# The short benches of the second range, power-down and overload.
CROSSING_MODE_BENCHES := dc range wake powerdown overload leak step wake_light blk_delay

.PHONY: crossings-modes

crossings-modes: layout
	mkdir -p $(CROSSINGS_BUILD)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_MODE_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
		--out $(CROSSINGS_BUILD)/modes > $(CROSSINGS_BUILD)/modes.log 2>&1; modes=$$?; \
	cat $(CROSSINGS_BUILD)/modes.log; \
	test $$modes -eq 0
