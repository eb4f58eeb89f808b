input-pair and load headroom of the op-amp at rest in the closed channel

.include circuits/mpd_core.sp
.include circuits/mpd_channel.sp

vsup vdd 0 {vdd}
iib vdd ibias {ibias}
vrs vref_src 0 {vref}
rrs vref_src vref 100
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
* Thermal voltage, since the control language cannot read the temperature
but ut 0 v=1.380649e-23 * (temper + 273.15) / 1.602177e-19
rut ut 0 1meg

xchan vdd 0 pd vref ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp mpd_channel

.control
op
let vsd1 = v(xchan.xcore.xamp.tail) - v(xchan.xcore.ld_a)
let vsd1_need = 4 * v(ut) + 0.01
let vsd1_spare = vsd1 - vsd1_need
let vsd5 = v(vdd) - v(xchan.xcore.xamp.tail)
let vgs3 = v(xchan.xcore.ld_a)
let vds3 = v(xchan.xcore.xamp.x3)
let vds4 = v(xchan.xcore.xamp.x4)
let vds_cascode = v(xchan.xcore.ld_b) - v(xchan.xcore.xamp.x4)
let vgs6 = v(xchan.xcore.ld_b)
let gm1 = @n.xchan.xcore.xamp.xm1.nsg13_lv_pmos[gm]
let id1 = @n.xchan.xcore.xamp.xm1.nsg13_lv_pmos[ids]
let gm3 = @n.xchan.xcore.xamp.xm3.nsg13_lv_nmos[gm]
let vdsat3 = @n.xchan.xcore.xamp.xm3.nsg13_lv_nmos[vdss]
let vdsat4c = @n.xchan.xcore.xamp.xmc4.nsg13_lv_nmos[vdss]
let vdsat6 = @n.xchan.xcore.xamp.xm6.nsg13_lv_nmos[vdss]
let gm1_us = gm1 * 1e6
let gm1_over_id = gm1 / abs(id1)
let gm3_over_gm1 = gm3 / gm1
echo "vsd1_v = $&vsd1"
echo "vsd1_need_v = $&vsd1_need"
echo "vsd1_spare_v = $&vsd1_spare"
echo "vsd5_v = $&vsd5"
echo "vgs3_v = $&vgs3"
echo "vds3_v = $&vds3"
echo "vdsat3_v = $&vdsat3"
echo "vds_cascode_v = $&vds_cascode"
echo "vdsat_cascode_v = $&vdsat4c"
echo "vgs6_v = $&vgs6"
echo "vdsat6_v = $&vdsat6"
echo "gm1_us = $&gm1_us"
echo "gm1_over_id = $&gm1_over_id"
echo "gm3_over_gm1 = $&gm3_over_gm1"
.endc

.end
