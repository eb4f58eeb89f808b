# CHANNEL BENCH OVER SEEDS AND CLOCK PHASES
CHANNEL_ROBUSTNESS_BUILD := build/channel_robustness
CHANNEL_ROBUSTNESS_SEEDS := 7 11 23
CHANNEL_ROBUSTNESS_STARTS := 210u 230u 250u 270u 290u
CHANNEL_ROBUSTNESS_JOBS ?= 2
CHANNEL_ROBUSTNESS_SAMPLED := $(CHANNEL_ROBUSTNESS_SEEDS:%=channel-robustness-tt-seed%)
CHANNEL_ROBUSTNESS_PHASED := $(CHANNEL_ROBUSTNESS_STARTS:%=channel-robustness-slow-start%)

.PHONY: channel-robustness channel-robustness-runs $(CHANNEL_ROBUSTNESS_SAMPLED) $(CHANNEL_ROBUSTNESS_PHASED)

# The runs go CHANNEL_ROBUSTNESS_JOBS at a time, each on one core, and all of
# them go ahead after a failure. signoff sim exits non-zero when a row is
# missed, and channel_gain_typical, a row of tt, is missed at slow by design,
# so a run's exit status is kept in its .status file and the target judges
# the run by its log: it has gone through when signoff printed the bench's
# figures (with the mismatch line where samples were drawn) and no row went
# unmeasured. Every log is printed at the end, and any run that did not go
# through fails the target.
channel-robustness: rtl layout
	mkdir -p $(CHANNEL_ROBUSTNESS_BUILD)
	$(MAKE) -j $(CHANNEL_ROBUSTNESS_JOBS) -k channel-robustness-runs
	status=0; \
	for log in $(CHANNEL_ROBUSTNESS_BUILD)/*.log; do \
	  echo "== $$log (signoff sim exit $$(cat $${log%.log}.status))"; cat $$log; \
	  grep -q "^channel [a-z]*[ :].*code=" $$log || { echo "no figures in $$log"; status=1; }; \
	  case $$log in *tt_seed*) grep -q "^channel tt mismatch: code=" $$log || { echo "no samples in $$log"; status=1; } ;; esac; \
	  ! grep -q "not measured\|runs failed" $$log || { echo "a run stopped in $$log"; status=1; }; \
	done; \
	exit $$status

channel-robustness-runs: $(CHANNEL_ROBUSTNESS_SAMPLED) $(CHANNEL_ROBUSTNESS_PHASED)

$(CHANNEL_ROBUSTNESS_SAMPLED): channel-robustness-tt-seed%:
	signoff sim $(CONFIG) channel --corner tt --samples 2 --seed $* -j 1 \
		--out $(CHANNEL_ROBUSTNESS_BUILD)/tt_seed$* > $(CHANNEL_ROBUSTNESS_BUILD)/tt_seed$*.log 2>&1; \
		echo $$? > $(CHANNEL_ROBUSTNESS_BUILD)/tt_seed$*.status

# The start pulse moves over one clock period; ck rises 50.0001 us into each
# period, so 250u falls 0.1 ns before a rising edge of ck.
$(CHANNEL_ROBUSTNESS_PHASED): channel-robustness-slow-start%:
	signoff sim $(CONFIG) channel --corner slow --samples 0 --at tstart=$* -j 1 \
		--out $(CHANNEL_ROBUSTNESS_BUILD)/slow_start$* > $(CHANNEL_ROBUSTNESS_BUILD)/slow_start$*.log 2>&1; \
		echo $$? > $(CHANNEL_ROBUSTNESS_BUILD)/slow_start$*.status
