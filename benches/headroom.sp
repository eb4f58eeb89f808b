headroom: saturation margins of the op-amp at rest and at full-scale photocurrent
* The operating-point probes need the schematic's device names, which the
* extracted core does not keep, so this bench builds the channel from its
* cells with mpd_opamp and mpd_trim_dac in place of mpd_core.
.include circuits/mpd_opamp.sp
.include circuits/mpd_trim_dac.sp
.include circuits/mpd_bias.sp
.include circuits/mpd_tgate.sp
.include circuits/mpd_midrail.sp
.include circuits/mpd_latch.sp
.include circuits/mpd_feedback.sp
.include circuits/mpd_clamp.sp
.include circuits/mpd_modes.sp
.include circuits/mpd_delay.sp

vsup vdd 0 {vdd}
iib vdd ibias {ibias}
vrs vref_src 0 {vref}
rrs vref_src vref 100
ipd pd 0 dc 0
idk pd 0 {idark}
cpd pd 0 3p
rsh pd 0 1g
cadc out 0 2p
vck ck_src 0 {vdd}
xck clk ck_src vdd 0 sg13g2_inv_1
vlow low 0 0
vhigh high 0 {vdd}
xtr trim_en low vdd 0 sg13g2_buf_1
xb5 code5 high vdd 0 sg13g2_buf_1
xb4 code4 low vdd 0 sg13g2_buf_1
xb3 code3 low vdd 0 sg13g2_buf_1
xb2 code2 low vdd 0 sg13g2_buf_1
xb1 code1 low vdd 0 sg13g2_buf_1
xb0 code0 low vdd 0 sg13g2_buf_1
vrange range_src 0 0
xbr high_range range_src vdd 0 sg13g2_buf_1
xbn enable high vdd 0 sg13g2_buf_1
* Thermal voltage, since the control language cannot read the temperature
but ut 0 v=1.380649e-23 * (temper + 273.15) / 1.602177e-19
rut ut 0 1meg

* CHANNEL WITH THE SCHEMATIC CORE
* Connected as in mpd_channel.sp, which tests/test_loop_netlist.py checks.
xmodes vdd 0 high_range enable trim_en hold high highb sum_on sum_onb trim_enb enable_int powerdown clamp_off level_off clk latch_clk mpd_modes
xbias vdd 0 ibias vbp enable_int powerdown mpd_bias
xdelay vdd 0 enable_int vbp release hold mpd_delay
xsum pd sg sum_on sum_onb vdd 0 mpd_tgate
xref vref sg trim_en trim_enb vdd 0 mpd_tgate
xkel y sg high highb vdd 0 mpd_tgate
xamp vdd 0 vref sg out ld_a ld_b vbp high highb mpd_opamp
xdac vdd 0 ld_a ld_b vbp code5 code4 code3 code2 code1 code0 trim_en mpd_trim_dac
xfb out pd y 0 high mpd_feedback
xclamp vdd 0 pd out vref vbp clamp_off level_off powerdown hold release mpd_clamp
xmid vdd 0 trim_en vref mid mpd_midrail
xlatch vdd 0 latch_clk out mid cmp mpd_latch
xwp pd 0 cparasitic c=30f
xwg sg 0 cparasitic c=15f
xwr vref 0 cparasitic c=20f
xwy y 0 cparasitic c=15f

.control
* REST AND FULL SCALE
* A device's margin is Vds - Vdsat in mV, with the model's own saturation
* voltage (vdss). The least over the devices below and both points is the figure.
set worst_mv = 1e9
set worst_dev = none
foreach photo 0 28e-6
  set point = rest
  if $photo > 0
    set point = full
  end
  alter ipd dc = $photo
  op

  * TERMINAL VOLTAGES
  let tail = v(xamp.tail)
  let ld_a = v(ld_a)
  let ld_b = v(ld_b)
  let x3 = v(xamp.x3)
  let x4 = v(xamp.x4)
  let vdd_now = v(vdd)
  let out_now = v(out)

  * MARGINS
  let sat_xm1 = 1000 * (tail - ld_a - abs(@n.xamp.xm1.nsg13_lv_pmos[vdss]))
  let sat_xm2 = 1000 * (tail - ld_b - abs(@n.xamp.xm2.nsg13_lv_pmos[vdss]))
  let sat_xm5 = 1000 * (vdd_now - tail - abs(@n.xamp.xm5.nsg13_lv_pmos[vdss]))
  let sat_xm3 = 1000 * (x3 - @n.xamp.xm3.nsg13_lv_nmos[vdss])
  let sat_xm4 = 1000 * (x4 - @n.xamp.xm4.nsg13_lv_nmos[vdss])
  let sat_xmc3 = 1000 * (ld_a - x3 - @n.xamp.xmc3.nsg13_lv_nmos[vdss])
  let sat_xmc4 = 1000 * (ld_b - x4 - @n.xamp.xmc4.nsg13_lv_nmos[vdss])
  let sat_xm6 = 1000 * (out_now - @n.xamp.xm6.nsg13_lv_nmos[vdss])
  let sat_xm7 = 1000 * (vdd_now - out_now - abs(@n.xamp.xm7.nsg13_lv_pmos[vdss]))

  * INPUT PAIR AND LOADS
  let gm1 = @n.xamp.xm1.nsg13_lv_pmos[gm]
  let gm1_us = 1e6 * gm1
  let gm1_over_id = gm1 / abs(@n.xamp.xm1.nsg13_lv_pmos[ids])
  let gm3_over_gm1 = @n.xamp.xm3.nsg13_lv_nmos[gm] / gm1
  let vsd1_spare = tail - ld_a - 4 * v(ut) - 0.01
  echo "vgs3_$point{}_v = $&ld_a"
  echo "vgs6_$point{}_v = $&ld_b"
  echo "vsd1_spare_$point{}_v = $&vsd1_spare"
  echo "gm1_$point{}_us = $&gm1_us"
  echo "gm1_over_id_$point = $&gm1_over_id"
  echo "gm3_over_gm1_$point = $&gm3_over_gm1"

  * WORST DEVICE
  * The sentinel catches a margin that was never computed, since a failed
  * let leaves the vector as it was.
  set point_mv = 1e9
  foreach dev xm1 xm2 xm5 xm3 xm4 xmc3 xmc4 xm6 xm7
    let this = 1e12
    let this = sat_$dev
    if this > 1e11
      echo "headroom error: no margin for $dev at $point"
      set missing = $dev
    else
      echo "sat_$dev{}_$point{}_mv = $&this"
      if this < $point_mv
        set point_mv = "$&this"
        set point_dev = $dev
      end
    end
  end
  if $?missing
    continue
  end
  echo "sat_margin_$point{}_mv = $point_mv"
  echo "binding at $point{}: $point_dev"
  if $point_mv < $worst_mv
    set worst_mv = $point_mv
    set worst_dev = "$point_dev at $point"
  end
end

* WORST POINT
if $?missing
  echo "headroom error: sat_margin_mv withheld"
else
  echo "sat_margin_mv = $worst_mv"
  echo "binding device: $worst_dev"
end

* OUTPUT STAGE AT HIGH-RANGE FULL SCALE
* Share of their rest current that xm6 and xm6b keep at 280 uA.
let vdd_now = v(vdd)
alter vrange dc = $&vdd_now
alter ipd dc = 0
op
let stage_rest = @n.xamp.xm6.nsg13_lv_nmos[ids] + @n.xamp.xm6b.nsg13_lv_nmos[ids]
set stage_rest = "$&stage_rest"
alter ipd dc = 280e-6
op
let stage_full = @n.xamp.xm6.nsg13_lv_nmos[ids] + @n.xamp.xm6b.nsg13_lv_nmos[ids]
let stage_rest_ua = 1e6 * $stage_rest
let stage_full_ua = 1e6 * stage_full
let slice_share_pct = 100 * stage_full / $stage_rest
echo "stage_rest_high_ua = $&stage_rest_ua"
echo "stage_full_high_ua = $&stage_full_ua"
echo "slice_share_pct = $&slice_share_pct"
.endc

.end
