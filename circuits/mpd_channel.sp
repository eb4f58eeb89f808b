.subckt mpd_channel vdd vss pd vref ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable

* MODES
xmodes vdd vss high_range enable trim_en hold high highb sum_on sum_onb trim_enb enable_int powerdown clamp_off level_off clk latch_clk mpd_modes

* BIAS
xbias vdd vss ibias vbp enable_int powerdown mpd_bias

* RELEASE DELAY
* sum and S2 are released 1 to 2 us after enable, once the bias and the clamp
* are up; out is released at once.
xdelay vdd vss enable_int vbp release hold mpd_delay

* SENSING-GATE SWITCHES
* The sensing gate sg sits on the summing node in the low range, on y in the
* high range (the far end of S2) and on vref during trim, which opens the
* loop. None of the gates carries signal current.
xsum pd sg sum_on sum_onb vdd vss mpd_tgate
xref vref sg trim_en trim_enb vdd vss mpd_tgate
xkel y sg high highb vdd vss mpd_tgate

* AMPLIFIER AND TRIM DAC
xcore vdd vss vref sg out vbp code5 code4 code3 code2 code1 code0 trim_en high highb mpd_core

* FEEDBACK
xfb out pd y vss high mpd_feedback

* SUMMING-NODE CLAMP AND POWER-DOWN SWITCHES
xclamp vdd vss pd out vref vbp clamp_off level_off powerdown hold release mpd_clamp

* TRIM READOUT
xmid vdd vss trim_en vref mid mpd_midrail
xlatch vdd vss latch_clk out mid cmp mpd_latch

* WIRE LOADS
xwp pd vss cparasitic c=30f
xwg sg vss cparasitic c=15f
xwr vref vss cparasitic c=20f
xwy y vss cparasitic c=15f

.ends mpd_channel
