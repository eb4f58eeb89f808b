loop: loop gain and phase margin at the sensing gate in both ranges, open-loop gain of the op-amp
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

* SUPPLIES
* The bench logic has its own supply so that it stays out of the channel's current.
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* PHOTODIODE
* The loop is measured at zero photocurrent.
ipd pd 0 dc 0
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
vrange range_src 0 0
xbr high_range range_src vdd_logic 0 sg13g2_buf_1
xbn enable vdd_logic vdd_logic 0 sg13g2_buf_1

* LOOP UNDER TEST
* The sensing gate lies inside mpd_channel, so the loop is built here from the same
* cells, connected exactly as mpd_channel.sp connects them. The only change is the
* probe, which splits the sensing gate into sg_tg (the side of the summing-node and
* Kelvin gates) and sg (op-amp inn side, with the reference gate and the wire load).
xmodes vdd 0 high_range enable trim_en hold high highb sum_on sum_onb trim_enb enable_int powerdown clamp_off level_off clk latch_clk mpd_modes
xbias vdd 0 ibias vbp enable_int powerdown mpd_bias
xdelay vdd 0 enable_int vbp release hold mpd_delay
xsum pd sg_tg sum_on sum_onb vdd 0 mpd_tgate
xref vref_in sg trim_en trim_enb vdd 0 mpd_tgate
xkel y sg_tg high highb vdd 0 mpd_tgate
xcore vdd 0 vref_in sg out vbp code5 code4 code3 code2 code1 code0 trim_en high highb mpd_core
xfb out pd y 0 high mpd_feedback
xclamp vdd 0 pd out vref_in vbp clamp_off level_off powerdown hold release mpd_clamp
xmid vdd 0 trim_en vref_in mid mpd_midrail
xlatch vdd 0 latch_clk out mid cmp mpd_latch
xwp pd 0 cparasitic c=30f
xwg sg 0 cparasitic c=15f
xwr vref_in 0 cparasitic c=20f
xwy y 0 cparasitic c=15f
cadc out 0 2p

* TIAN PROBE
* vprb injects the voltage with V(sg) - V(sg_tg) = 1, iprb injects current into sg_tg.
vprb sg sg_tg dc 0 ac 1
iprb 0 sg_tg dc 0 ac 0

* OPEN-LOOP GAIN AT OUT = 0.2 V
* The copies stay in the low range while the loop under test changes range.
xlow_high low_range_high 0 vdd_logic 0 sg13g2_buf_1
xlow_highb low_range_highb vdd_logic vdd_logic 0 sg13g2_buf_1
* inn is held by a DC-only path, a large inductor from the output shifted by
* vshift_rest, while the AC source reaches inn through a large capacitor. The
* loads are those of trim mode: Rf into an idle photodiode, the latch and the ADC.
iib_rest vdd ibias_rest {ibias}
xbias_rest vdd 0 ibias_rest vbp_rest enable_int powerdown mpd_bias
xcore_rest vdd 0 vref_in inn_rest out_rest vbp_rest code5 code4 code3 code2 code1 code0 trim_en low_range_high low_range_highb mpd_core
xfb_rest out_rest pd_rest y_rest 0 low_range_high mpd_feedback
cpd_rest pd_rest 0 {cpd}
rsh_rest pd_rest 0 1g
xlatch_rest vdd 0 clk out_rest mid cmp_rest mpd_latch
cadc_rest out_rest 0 2p
vshift_rest hold_rest out_rest 0
lhold_rest hold_rest inn_rest 1g
vac_rest drive_rest 0 dc 0 ac 1
cdrive_rest drive_rest inn_rest 1

* OPEN-LOOP GAIN AT OUT = VDD/2
iib_mid vdd ibias_mid {ibias}
xbias_mid vdd 0 ibias_mid vbp_mid enable_int powerdown mpd_bias
xcore_mid vdd 0 vref_in inn_mid out_mid vbp_mid code5 code4 code3 code2 code1 code0 trim_en low_range_high low_range_highb mpd_core
xfb_mid out_mid pd_mid y_mid 0 low_range_high mpd_feedback
cpd_mid pd_mid 0 {cpd}
rsh_mid pd_mid 0 1g
xlatch_mid vdd 0 clk out_mid mid cmp_mid mpd_latch
cadc_mid out_mid 0 2p
vshift_mid hold_mid out_mid {vref - vdd/2}
lhold_mid hold_mid inn_mid 1g
vac_mid drive_mid 0 dc 0 ac 1
cdrive_mid drive_mid inn_mid 1

.control
save sg sg_tg i(vprb) out_rest inn_rest out_mid inn_mid vdd
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"

* OPEN-LOOP GAIN
ac dec 20 1 1g
let a0_rest_db = db(v(out_rest)[0] / v(inn_rest)[0])
let a0_mid_db = db(v(out_mid)[0] / v(inn_mid)[0])
echo "a0_rest_db = $&a0_rest_db"
echo "a0_mid_db = $&a0_mid_db"
let a0_db = a0_rest_db
if a0_mid_db < a0_rest_db
  let a0_db = a0_mid_db
end
echo "a0_db = $&a0_db"

* LOW RANGE, THEN HIGH RANGE
foreach range 0 1
  set pm_name = pm_deg
  set unity_name = f_unity_mhz
  set dc_name = loop_dc_db
  if $range > 0
    alter vrange dc = $vdd_now
    set pm_name = pm_high_deg
    set unity_name = f_unity_high_mhz
    set dc_name = loop_dc_high_db
  end

  * VOLTAGE INJECTION
  alter vprb ac=1
  alter iprb ac=0
  ac dec 20 1 1g
  let voltage_ratio = -v(sg_tg) / v(sg)
  set voltage_plot = "$curplot"

  * CURRENT INJECTION
  alter vprb ac=0
  alter iprb ac=1
  ac dec 20 1 1g

  * LOOP GAIN
  * Tian's two injections (Striving for small-signal stability, IEEE Circuits and
  * Devices Magazine, 2001) combine as T = (Tv Ti - 1) / (Tv + Ti + 2). Ti is the
  * ratio of the injected current flowing into the feedback side to the current
  * i_amp flowing through vprb into the op-amp side.
  let i_amp = -i(vprb)
  let current_ratio = (1 - i_amp) / i_amp
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  let loop_dc_db = loop_db[0]
  echo "$dc_name = $&loop_dc_db"

  * PHASE MARGIN
  * A failed measure keeps its old value, so the crossing starts negative and the
  * margin is printed only when the measure has replaced it.
  let f_unity = -1
  meas ac f_unity when loop_db=0 fall=1
  if f_unity > 0
    meas ac phase_unity find loop_phase at=$&f_unity
    let pm_deg = 180 + phase_unity
    let f_unity_mhz = f_unity / 1e6
    echo "$unity_name = $&f_unity_mhz"
    echo "$pm_name = $&pm_deg"
  end
end
.endc
.end
