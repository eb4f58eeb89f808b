PYTHON ?= python3
CONFIG := signoff/mpd_tia.toml

.PHONY: all test test-python signoff channel clean

all: rtl

include mk/rtl.mk

test: test-rtl test-python

test-python:
	$(PYTHON) -m pytest -q tests

channel: rtl
	signoff sim $(CONFIG) channel --corner tt --samples 0

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
