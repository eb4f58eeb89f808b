ac: closed-loop transimpedance of the channel in both ranges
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
* The photocurrent source carries the AC stimulus at zero DC photocurrent.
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
save out vdd
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"

* LOW RANGE, THEN HIGH RANGE
foreach range 0 1
  set peaking_name = peaking_db
  set bw_name = bw_mhz
  set z_name = z_lf_kohm
  if $range > 0
    alter vrange dc = $vdd_now
    set peaking_name = peaking_high_db
    set bw_name = bw_high_mhz
    set z_name = z_lf_high_kohm
  end
  ac dec 50 1k 200meg
  let z_db = db(v(out))
  let z_lf = z_db[0]
  let z_peak = vecmax(z_db)
  let peaking_db = z_peak - z_lf
  echo "$peaking_name = $&peaking_db"

  * A failed measure keeps its old value, so the corner frequency starts
  * negative and is printed only when the measure has replaced it.
  let z_3db = z_lf - 3
  let bw_hz = -1
  meas ac bw_hz when z_db=$&z_3db fall=1
  if bw_hz > 0
    let bw_mhz = bw_hz / 1e6
    echo "$bw_name = $&bw_mhz"
  end
  let z_lf_kohm = 10^(z_lf / 20) / 1e3
  echo "$z_name = $&z_lf_kohm"
end
.endc
.end
