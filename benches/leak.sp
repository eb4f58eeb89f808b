leak: leakage into the summing node from its switches and clamp at zero light
.option method=gear reltol=1e-4
.include circuits/mpd_bias.sp
.include circuits/mpd_tgate.sp
.include circuits/mpd_feedback.sp
.include circuits/mpd_clamp.sp
.include circuits/mpd_modes.sp
.include circuits/mpd_delay.sp

* SUPPLIES
vsup vdd 0 {vdd}
iib vdd ibias {ibias}

* CONTROLS, LOW RANGE AND ON
vrange range_src 0 0
xbr high_range range_src vdd 0 sg13g2_buf_1
xbn enable vdd vdd 0 sg13g2_buf_1
xbe trim_en 0 vdd 0 sg13g2_buf_1
xmodes vdd 0 high_range enable trim_en hold high highb sum_on sum_onb trim_enb enable_int powerdown clamp_off level_off 0 latch_clk mpd_modes
xbias vdd 0 ibias vbp enable_int powerdown mpd_bias
xdelay vdd 0 enable_int vbp release hold mpd_delay

* NODES AT THEIR ZERO-LIGHT LEVELS
* Each block's summing-node pin has its own source, so that leakages of
* opposite sign in different blocks do not cancel in the figure.
vref vref 0 {vref}
vout out 0 {vref}
vsg sg 0 {vref}
vsum_clamp sum_clamp 0 {vref}
vsum_fb sum_fb 0 {vref}
vsum_tg sum_tg 0 {vref}

* BLOCKS ON SUM
xclamp vdd 0 sum_clamp out vref vbp clamp_off level_off powerdown hold release mpd_clamp
xfb out sum_fb y 0 high mpd_feedback
xsum sum_tg sg sum_on sum_onb vdd 0 mpd_tgate

.control
op
let clamp_na = 1e9 * abs(i(vsum_clamp))
let feedback_na = 1e9 * abs(i(vsum_fb))
let tgate_na = 1e9 * abs(i(vsum_tg))
let leak_na = clamp_na + feedback_na + tgate_na
echo "clamp_na = $&clamp_na"
echo "feedback_na = $&feedback_na"
echo "tgate_na = $&tgate_na"
echo "leak_na = $&leak_na"
.endc
.end
