# DATASHEET CURVES, OUTSIDE CI
.PHONY: datasheet-curves

# The trim record doc/trim_statistics.csv must exist, or the script stops
# before its first run.
CURVE_JOBS ?= 2

datasheet-curves: rtl layout
	$(PYTHON) scripts/datasheet_curves.py -j $(CURVE_JOBS)
