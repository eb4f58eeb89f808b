supply: idle supply current with the trim clock stopped, in each range and in power-down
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
* Both supplies ramp together over 10 us so that no pin sits above the rail.
vsup vdd 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd})

* PHOTODIODE
* Idle current is taken at zero photocurrent, so only the dark current flows.
ipd pd 0 dc 0
idk pd 0 {idark}
cpd pd 0 3p
rsh pd 0 1g

* REFERENCE AND BIAS
vref vref_src 0 {vref}
rref vref_src vref_in 100
* ibias comes from its own supply, as the chip's bias generator would feed
* it, so that power-down can be judged on vdd alone. The two are added for
* the operating current.
vbias_sup vdd_bias 0 pwl(0 0 10u {vdd})
iib vdd_bias ibias {ibias}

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
vrange range_src 0 pwl(0 0 100u 0 100.005u {vdd})
rrange range_src range_in 1k
xbr high_range range_in vdd_logic 0 sg13g2_buf_1
venable enable_src 0 pwl(0 0 10u {vdd} 160u {vdd} 160.005u 0)
renable enable_src enable_in 1k
xbn enable enable_in vdd_logic 0 sg13g2_buf_1

* CHANNEL AND ADC LOAD
xchan vdd 0 pd vref_in ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable mpd_channel
cadc out 0 2p

.control
save i(vsup) i(vbias_sup) out
tran 20n 220u 0 100n

* IDLE CURRENT
* A sourcing supply reads negative, so the positive start values stay only
* when a measure fails, and then nothing is printed.
let idd_avg = 1
let ibias_avg = 1
meas tran idd_avg avg i(vsup) from=80u to=100u
meas tran ibias_avg avg i(vbias_sup) from=80u to=100u
if idd_avg < 0
  if ibias_avg < 0
    let idd_ma = -(idd_avg + ibias_avg) * 1e3
    echo "idd_ma = $&idd_ma"
  end
end

* HIGH RANGE
let idd_high_avg = 1
let ibias_high_avg = 1
meas tran idd_high_avg avg i(vsup) from=140u to=160u
meas tran ibias_high_avg avg i(vbias_sup) from=140u to=160u
if idd_high_avg < 0
  if ibias_high_avg < 0
    let idd_high_ma = -(idd_high_avg + ibias_high_avg) * 1e3
    echo "idd_high_ma = $&idd_high_ma"
  end
end

* POWER-DOWN
* vdd alone, and its sign is printed as found, since leakage may flow either way.
let idd_off_avg = 1e3
meas tran idd_off_avg avg i(vsup) from=200u to=220u
if idd_off_avg < 1
  let idd_powerdown_ua = -idd_off_avg * 1e6
  echo "idd_powerdown_ua = $&idd_powerdown_ua"
end
meas tran out_end_v find v(out) at=100u
.endc
.end
