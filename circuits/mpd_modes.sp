.subckt mpd_modes vdd vss high_range enable trim_en hold high highb sum_on sum_onb trim_enb enable_int powerdown clamp_off level_off clk latch_clk

* POWER-DOWN
xenb powerdown enable vdd vss sg13g2_inv_1
xen enable_int powerdown vdd vss sg13g2_inv_1

* RANGE
* The high range is gated off during a search, in power-down and until the
* release delay has run, so S2 joins sum only once the clamp is up.
xhrb high_range_b high_range vdd vss sg13g2_inv_1
xhigh high high_range_b trim_en hold vdd vss sg13g2_nor3_1
xhighb highb high vdd vss sg13g2_inv_1

* SENSING-GATE SWITCHES
xsum sum_on high trim_en vdd vss sg13g2_nor2_1
xsumb sum_onb sum_on vdd vss sg13g2_inv_1
xtrb trim_enb trim_en vdd vss sg13g2_inv_1

* CLAMP
* The boost comparator is armed with the bias; the level path waits for the
* release, because with sum still held at vss it would drive its follower
* into the hold switch.
xcl clamp_on powerdown trim_en vdd vss sg13g2_nor2_1
xclb clamp_off clamp_on vdd vss sg13g2_inv_1
xlv level_on hold trim_en vdd vss sg13g2_nor2_1
xlvb level_off level_on vdd vss sg13g2_inv_1

* TRIM READOUT
* The latch evaluates only during a search, and cmp holds its last decision
* outside it. There mid is off, 0.2 V from out, so one input device of the
* latch is near off and each decision crawled through mid-rail for hundreds
* of ns into the kit buffers at slow, where the channel bench once stopped
* (doc/failures/channel_timestep_at_clock_edge.rst); each decision would also
* kick out while it is read. trim_en changes just after a rising edge of the
* logic's clock, while clk is low, so the gate passes no short pulse.
xlck latch_clk clk trim_en vdd vss sg13g2_and2_1

.ends mpd_modes
