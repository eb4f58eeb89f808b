blk_midrail: trim reference (vref) settling into the trim latch
.include circuits/mpd_midrail.sp
.include circuits/mpd_latch.sp
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* vref comes through 100 Ohm, as in the channel benches.
vsup vdd 0 {vdd}
vblock vdd vdd_blk 0
vrs vref_src 0 {vref}
rrs vref_src vref 100

* ENABLE THROUGH A KIT BUFFER
ven en_src 0 pulse(0 {vdd} 20u 5n 5n 1 2)
ren en_src en_in 1k
xbuf en en_in vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vdd_blk 0 en vref mid mpd_midrail

* LATCH LOAD, CLOCKED AT 10 KHZ
* The latch clock runs through the whole settling window so that its kickback
* lands on mid as it does in a trim search.
vclk clk_src 0 pulse({vdd} 0 25u 5n 5n 50u 100u)
rclk clk_src clk_in 1k
xclkinv clk clk_in vdd 0 sg13g2_inv_1
vinp inp_src 0 {vref}
rinp inp_src inp 1k
xlatch vdd 0 clk inp mid q mpd_latch

.control
tran 20n 140u
let target = v(vref)
let err = v(mid) - target
meas tran idd_off_a avg i(vblock) from=10u to=19u
meas tran idd_on_a avg i(vblock) from=110u to=120u
meas tran settled_s when err=-1m rise=1
meas tran error_v find err at=119u
meas tran kick_high_v max err from=110u to=140u
meas tran kick_low_v min err from=110u to=140u
let settle_us = (settled_s - 20u) * 1e6
let idd_off_na = idd_off_a * 1e9
let idd_on_ua = idd_on_a * 1e6
let mid_err_mv = error_v * 1e3
let kick_mv = max(abs(kick_high_v), abs(kick_low_v)) * 1e3
echo "mid_err_mv = $&mid_err_mv"
echo "settle_us = $&settle_us"
echo "kick_mv = $&kick_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
