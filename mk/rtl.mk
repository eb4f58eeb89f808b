# RTL FOR D_COSIM AND ICARUS
RTL_BUILD := build/rtl
RTL_VVP := $(RTL_BUILD)/mpd_trim_sar.vvp
RTL_TEST_VVP := $(RTL_BUILD)/test_trim_sar.vvp

.PHONY: rtl test-rtl

rtl: $(RTL_VVP)

$(RTL_VVP): rtl/mpd_trim_sar.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s mpd_trim_sar -o $@ rtl/mpd_trim_sar.sv

$(RTL_TEST_VVP): rtl/mpd_trim_sar.sv tests/test_trim_sar.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s test_trim_sar -o $@ rtl/mpd_trim_sar.sv tests/test_trim_sar.sv

# The summary line must read zero failed, so a run that stops early fails too.
test-rtl: $(RTL_TEST_VVP)
	vvp -n $(RTL_TEST_VVP) > $(RTL_BUILD)/test_trim_sar.log; status=$$?; \
	cat $(RTL_BUILD)/test_trim_sar.log; \
	test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/test_trim_sar.log
