powerdown: summing node and output held at vss with 280 uA of light and enable low
.option method=gear reltol=1e-4
.include circuits/mpd_opamp.sp
.include circuits/mpd_trim_dac.sp
.include circuits/mpd_core.sp
.include circuits/mpd_bias.sp
.include circuits/mpd_tgate.sp
.include circuits/mpd_midrail.sp
.include circuits/mpd_latch.sp
.include circuits/mpd_feedback.sp
.include circuits/mpd_clamp.sp
.include circuits/mpd_modes.sp
.include circuits/mpd_delay.sp
.include circuits/mpd_channel.sp

* SUPPLIES
* The bench logic has its own supply so that it stays out of the channel's current.
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* PHOTODIODE
* The laser stays on through power-down.
ipd pd 0 pwl(0 0 4u 0 4.005u 280u)
idk pd 0 {idark}
cpd pd 0 3p
rsh pd 0 1g

* REFERENCE AND BIAS
vref vref_src 0 {vref}
rref vref_src vref_in 100
iib vdd ibias {ibias}

* CLOCK STOPPED, CLK LOW
xclk clk vdd_logic vdd_logic 0 sg13g2_inv_1

* TRIM PINS, TRIM_EN LOW AND CODE 100000
xbe trim_en 0 vdd_logic 0 sg13g2_buf_1
xb5 code5 vdd_logic vdd_logic 0 sg13g2_buf_1
xb4 code4 0 vdd_logic 0 sg13g2_buf_1
xb3 code3 0 vdd_logic 0 sg13g2_buf_1
xb2 code2 0 vdd_logic 0 sg13g2_buf_1
xb1 code1 0 vdd_logic 0 sg13g2_buf_1
xb0 code0 0 vdd_logic 0 sg13g2_buf_1

* RANGE AND ENABLE THROUGH KIT BUFFERS
vrange range_src 0 0
rrange range_src range_in 1k
xbr high_range range_in vdd_logic 0 sg13g2_buf_1
venable enable_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
renable enable_src enable_in 1k
xbn enable enable_in vdd_logic 0 sg13g2_buf_1

* CHANNEL AND ADC LOAD
xchan vdd 0 pd vref_in ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable mpd_channel
cadc out 0 2p

.control
save out pd
tran 10n 20u 0 20n
meas tran pd_high max v(pd) from=10u to=20u
meas tran pd_low min v(pd) from=10u to=20u
meas tran out_high max v(out) from=10u to=20u
meas tran out_low min v(out) from=10u to=20u

* LARGEST EXCURSION FROM VSS
let clamp_v = abs(pd_high)
foreach level pd_low out_high out_low
  if abs($level) > clamp_v
    let clamp_v = abs($level)
  end
end
let clamp_mv = 1000 * clamp_v
let sum_mv = 1000 * pd_low
echo "sum_mv = $&sum_mv"
echo "clamp_mv = $&clamp_mv"
.endc
.end
