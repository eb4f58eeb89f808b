.subckt mpd_channel vdd vss pd vref ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp

* BIAS
xbias vdd vss ibias vbp mpd_bias

* SENSING-GATE SWITCHES
* The sensing gate sg sits on the summing node in operation and on vref during trim,
* which opens the loop. Neither gate carries signal current.
xinv trim_enb trim_en vdd vss sg13g2_inv_1
xsum pd sg trim_enb trim_en vdd vss mpd_tgate
xref vref sg trim_en trim_enb vdd vss mpd_tgate

* AMPLIFIER AND TRIM DAC
xcore vdd vss vref sg out vbp code5 code4 code3 code2 code1 code0 trim_en mpd_core

* FEEDBACK
xfb out pd vss mpd_feedback

* TRIM READOUT
xmid vdd vss trim_en mid mpd_midrail
xlatch vdd vss clk out mid cmp mpd_latch

* WIRE LOADS
xwp pd vss cparasitic c=30f
xwg sg vss cparasitic c=15f
xwr vref vss cparasitic c=20f

.ends mpd_channel
