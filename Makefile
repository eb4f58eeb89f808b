PYTHON ?= python3
# The kit and the flow where .ci/run finds them, unless the caller sets them.
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME
CONFIG := signoff/mpd_tia.toml
CORE_CONFIG := signoff/mpd_core.toml

.PHONY: all test test-python signoff channel clean

all: rtl layout flow

include mk/rtl.mk
include mk/layout.mk
include mk/rule_checks.mk
include mk/noise.mk
include mk/crossings.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk
include mk/channel_robustness.mk

test: test-rtl test-python rule-checks

test-python:
	$(PYTHON) -m pytest -q tests

# The channel bench runs the logic through d_cosim and the extracted core.
channel: rtl layout
	signoff sim $(CONFIG) channel --corner tt --samples 0

# The logic bench's reset test reads the routed netlist of the flow.
signoff: rtl layout flow
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

clean:
	rm -rf build
