blk_tgate: transmission gate on-resistance, leakage and capacitance
.include circuits/mpd_tgate.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE THROUGH KIT CELLS
* The channel makes en and enb with kit inverters, so this testbench does the same.
vctl ctl_src 0 {vdd}
rctl ctl_src ctl 1k
xbuf en ctl vdd 0 sg13g2_buf_1
xinv enb ctl vdd 0 sg13g2_inv_1

* ON-RESISTANCE AND LEAKAGE
* Both ends are forced, 1 mV apart around the test level.
xdut a b en enb vdd 0 mpd_tgate
va a 0 0.2
vb b 0 0.201
xwb b 0 cparasitic c=5f

* CAPACITANCE, b left floating
xcap ac_a ac_b en enb vdd 0 mpd_tgate
vac ac_a 0 dc 0.2 ac 1

.control
op
let ron_ohm = -1e-3 / i(vb)
echo "ron_ohm = $&ron_ohm"

alter va dc=1.0
alter vb dc=1.001
op
let ron_high_ohm = -1e-3 / i(vb)
echo "ron_high_ohm = $&ron_high_ohm"

alter va dc=0.2
alter vb dc=0.201
ac lin 1 1meg 1meg
let cap_ff = -imag(i(vac)) / (2*pi*1e6) * 1e15
echo "cap_ff = $&cap_ff"

let supply_v = v(vdd)
alter vctl dc=0
alter vb dc=$&supply_v
op
let leak_na = abs(i(va)) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
