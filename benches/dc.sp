dc: DC transfer of the channel in both ranges, up to 1 mA of overload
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
* The photocurrent source is swept, Cpd stays at the 3 pF end of its range.
ipd pd 0 dc 0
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

* RANGE AND ENABLE
* The range pin is driven from a source that the control block can alter.
vrange range_src 0 0
xbr high_range range_src vdd_logic 0 sg13g2_buf_1
xbn enable vdd_logic vdd_logic 0 sg13g2_buf_1

* CHANNEL AND ADC LOAD
xchan vdd 0 pd vref_in ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable mpd_channel
cadc out 0 2p

.control
save out pd vdd
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"

* LOW RANGE
dc ipd 0 60u 0.1u
wrdata dc_transfer.txt v(out)
dc ipd 0 1m 2u
wrdata dc_overload.txt v(out) v(pd)

* HIGH RANGE
alter vrange dc = $vdd_now
dc ipd 0 600u 1u
wrdata dc_transfer_high.txt v(out)
dc ipd 0 1m 2u
wrdata dc_overload_high.txt v(out) v(pd)
.endc
.end
