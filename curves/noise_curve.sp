noise_curve: input-referred current noise density of the channel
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
* The photocurrent source is the noise input. Its DC value is zero, so only
* the dark current flows.
ipd pd 0 dc 0 ac 1
idk pd 0 {idark}
cpd pd 0 {cpd}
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
noise v(out) ipd dec 50 1k 2meg 1

* CURVE
setplot noise1
set wr_singlescale
set wr_vecnames
let in_density = inoise_spectrum
wrdata noise_curve.txt in_density

* INTEGRATED NOISE
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end
