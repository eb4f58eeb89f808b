wake: output settling after enable rises, at zero light and at 28 uA
.option method=gear reltol=1e-4
* chgtol holds each node's charge error to its own charge, not to 1e-14 C, so the step
* shortens as the release delay's reader and kit gates switch; at the default the run
* stopped there at one corner (doc/failures/channel_timestep_at_clock_edge.rst).
.option chgtol=1e-16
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
* Dark for the first wake-up, 28 uA from inside the second power-down.
ipd pd 0 pwl(0 0 32u 0 32.005u 28u)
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
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd} 30u {vdd} 30.005u 0 35u 0 35.005u {vdd})
renable enable_src enable_in 1k
xbn enable enable_in vdd_logic 0 sg13g2_buf_1

* CHANNEL AND ADC LOAD
xchan vdd 0 pd vref_in ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable mpd_channel
cadc out 0 2p

.control
save out
tran 10n 60u 0 20n
wrdata wake_out.txt v(out)
.endc
.end
