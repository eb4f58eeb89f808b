blk_delay: release delay after enable, with the bias block starting inside it
.include circuits/mpd_bias.sp
.include circuits/mpd_delay.sp
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vblock vdd vdd_blk 0
iib vdd ibias {ibias}

* ENABLE THROUGH A KIT BUFFER
* Two wake-ups, the second after a power-down of only 2 us.
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0 12u 0 12.005u {vdd})
ren en_src en_in 1k
xbuf enable en_in vdd 0 sg13g2_buf_1
xenb enableb enable vdd 0 sg13g2_inv_1

* BIAS BLOCK
xbias vdd 0 ibias vbp enable enableb mpd_bias

* VBP LOAD
* The gates that vbp drives in the channel, so that it starts against the
* same load: the op-amp's tail, cascode bias and output source, the clamp's
* tail and the 64 DAC units lumped in one device. Drains at vdd, so they
* carry no current.
xlv0 vdd vbp vdd vdd sg13_lv_pmos w=35u l=0.5u ng=4
xlv1 vdd vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xlv2 vdd vbp vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xlv3 vdd vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xlv4 vdd vbp vdd vdd sg13_lv_pmos w=32u l=8.13u ng=8

* DEVICE UNDER TEST
xdut vdd_blk 0 enable vbp release hold mpd_delay

* OUTPUT LOADS
* Each output carries the gates of the sum power-down pair, the range switch
* and two kit inputs.
xlr0 0 release 0 0 sg13_lv_nmos w=12u l=0.13u ng=2
xlr1 0 release 0 0 sg13_lv_nmos w=12u l=0.13u ng=2
xlr2 0 release 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xlr3 release_0 release vdd 0 sg13g2_inv_1
xlr4 release_1 release vdd 0 sg13g2_inv_1
xlh0 0 hold 0 0 sg13_lv_nmos w=12u l=0.13u ng=2
xlh1 0 hold 0 0 sg13_lv_nmos w=12u l=0.13u ng=2
xlh2 0 hold 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xlh3 hold_0 hold vdd 0 sg13g2_inv_1
xlh4 hold_1 hold vdd 0 sg13g2_inv_1

.control
save vdd enable release vbp i(vblock)
tran 2n 16u 0 5n
let half = v(vdd)[0]/2
let idd = i(vblock)

* A failed measure keeps its old value, so every time starts negative and
* a figure is printed only when all of its measures have replaced theirs.
let t_on1 = -1
let t_on2 = -1
let t_off = -1
let t_release1 = -1
let t_release2 = -1
let t_drop = -1
meas tran t_on1 when v(enable)=$&half rise=1
meas tran t_off when v(enable)=$&half fall=1
meas tran t_on2 when v(enable)=$&half rise=2
meas tran t_release1 when v(release)=$&half rise=1
meas tran t_drop when v(release)=$&half fall=1
meas tran t_release2 when v(release)=$&half rise=2

if t_on1 > 0 & t_release1 > t_on1 & t_on2 > t_off & t_release2 > t_on2
  let delay1 = t_release1 - t_on1
  let delay2 = t_release2 - t_on2
  let delay_us = max(delay1, delay2) * 1e6
  let delay_first_us = delay1 * 1e6
  let delay_second_us = delay2 * 1e6
  echo "delay_us = $&delay_us"
  echo "delay_first_us = $&delay_first_us"
  echo "delay_second_us = $&delay_second_us"
end
if t_off > 0 & t_drop > t_off & t_drop < t_on2
  let reset_ns = (t_drop - t_off) * 1e9
  echo "reset_ns = $&reset_ns"
end

* BIAS START-UP
* The last time before the power-down at which vbp is more than 1 mV from
* its settled level.
let vbp_final = -1
meas tran vbp_final find v(vbp) at=9.9u
if vbp_final > 0 & t_on1 > 0
  let away = abs(v(vbp) - vbp_final) gt 1m
  let t_vbp = vecmax(time * away * (time lt 9.9u))
  let vbp_settle_us = (t_vbp - t_on1) * 1e6
  echo "vbp_settle_us = $&vbp_settle_us"
end

* SUPPLY CURRENT
* The peak is taken while the ramp runs, from 50 ns after enable to 10 ns
* before release, so the snap at the end is left out. The charge drawn by
* the snap and the output edges is given on its own.
let idd_off_a = -1
let idd_settled_a = -1
let idd_peak_a = -1
let edge_charge = -1
meas tran idd_off_a avg idd from=1u to=4.9u
if t_release1 > 5.1u & t_release1 < 9u
  let run_start = t_on1 + 50n
  let run_end = t_release1 - 10n
  let edge_end = t_release1 + 190n
  meas tran idd_settled_a avg idd from=9u to=9.9u
  meas tran idd_peak_a max idd from=$&run_start to=$&run_end
  meas tran edge_charge integ idd from=$&run_end to=$&edge_end
end
if idd_off_a > -1
  let idd_off_na = idd_off_a * 1e9
  echo "idd_off_na = $&idd_off_na"
end
if idd_settled_a > -1
  let idd_settled_na = idd_settled_a * 1e9
  echo "idd_settled_na = $&idd_settled_na"
end
if idd_peak_a > -1
  let idd_peak_ua = idd_peak_a * 1e6
  echo "idd_peak_ua = $&idd_peak_ua"
end
if edge_charge > -1
  let edge_charge_pc = edge_charge * 1e12
  echo "edge_charge_pc = $&edge_charge_pc"
end
.endc
.end
