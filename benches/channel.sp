whole channel: supply ramp, trim search by the logic, then a 0 to 28 uA step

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

.param tstart=220u                 $ start pulse, taken at the next rising edge of ck

* SUPPLY AND BIAS
vsup vdd 0 pwl(0 0 20u {vdd})
iib vdd ibias pwl(0 0 20u {ibias})

* REFERENCE
vrs vref_src 0 pwl(0 0 20u {vref})
rrs vref_src vref 100

* PHOTODIODE
* Isolated through the search, then a full-scale step with 5 ns edges.
ipd pd 0 pwl(0 0 2.9m 0 2.900005m 28u)
idk pd 0 {idark}
cpd pd 0 3p
rsh pd 0 1g

* ADC INPUT
cadc out 0 2p

* CLOCK
* The logic samples cmp on the rising edge of ck; the latch evaluates while ck is low,
* so each decision has settled half a period before it is used.
* The source has 100 ps edges so that both kit inverters, and with them the latch and the
* bridge, switch within an edge that starts at a source breakpoint, where the solver restarts
* with short steps. Along a 5 ns edge the steps had grown to 0.7 ns, and the next one, across
* the inverter's switching, stopped the run (doc/failures/channel_timestep_at_clock_edge.rst).
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 50u 100u)
xck ck ck_src vdd 0 sg13g2_inv_1
xckl ckl ck vdd 0 sg13g2_inv_1

* CONTROL PINS
* rst_n rises and falls once before its release, because d_cosim passes no
* falling edge for an input that is low from time 0, so the reset would never fire.
vrst rst_src 0 pwl(0 0 104u 0 104.005u {vdd} 110u {vdd} 110.005u 0 120u 0 120.005u {vdd})
rrst rst_src rst_n 1k
* start stays high for 150 us, one and a half clock periods, so that a rising edge of ck
* takes it wherever tstart falls; an 80 us pulse that began just after an edge ended
* before the next one, and no search ran (start at 250u).
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+5n} {vdd} {tstart+150u} {vdd} {tstart+150.005u} 0)
rstart start_src start 1k
vfuse fuse 0 0

* RANGE AND ENABLE
* The channel stays in the low range. enable follows the supply ramp through
* a kit buffer, which also gives d_cosim its rising edge.
vrange range_src 0 0
xbr high_range range_src vdd 0 sg13g2_buf_1
xbn enable vdd vdd 0 sg13g2_buf_1

* LOGIC
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
* The output bridges get 100 ps edges for the same reason, so the kit buffers switch
* between the bridge's breakpoints.
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mpd_trim_sar.vvp"]
ain [ck rst_n start cmp fuse fuse fuse fuse fuse fuse fuse enable]
+ [ck_d rst_d start_d cmp_d load_d f5_d f4_d f3_d f2_d f1_d f0_d enable_d] to_digital
asar [ck_d rst_d start_d cmp_d load_d f5_d f4_d f3_d f2_d f1_d f0_d enable_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d done_d trim_d] trim_sar
aout [c5_d c4_d c3_d c2_d c1_d c0_d done_d trim_d]
+ [c5_a c4_a c3_a c2_a c1_a c0_a done_a trim_a] to_analog

* LOGIC OUTPUT BUFFERS
xb5 code5 c5_a vdd 0 sg13g2_buf_1
xb4 code4 c4_a vdd 0 sg13g2_buf_1
xb3 code3 c3_a vdd 0 sg13g2_buf_1
xb2 code2 c2_a vdd 0 sg13g2_buf_1
xb1 code1 c1_a vdd 0 sg13g2_buf_1
xb0 code0 c0_a vdd 0 sg13g2_buf_1
xbd done done_a vdd 0 sg13g2_buf_1
xbt trim_en trim_a vdd 0 sg13g2_buf_1

* CHANNEL
xchan vdd 0 pd vref ibias out ckl trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable mpd_channel

.save v(out) v(pd) v(vref) v(vdd) v(done) v(trim_en) v(cmp)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* 200 ns at most: with the latch gated and the fast edges the bench ran through on every seed and
* start time tried at 100 and 200 ns with the same figures. At 500 ns and 1 us the nominal tt run
* stopped at the clock edge of 2.000 ms, and at 1 us one start time at slow as well (doc/benches.rst).
tran 200n 3m 0 200n

* CODE
let half = v(vdd)[length(time) - 1] / 2
let last = length(time) - 1
let code = 0
let weight = 32
foreach pin code5 code4 code3 code2 code1 code0
  if v($pin)[last] gt half
    let code = code + weight
  end
  let weight = weight / 2
end
let done_flag = v(done)[last] gt half
let trim_flag = v(trim_en)[last] gt half
echo "code = $&code"
echo "done = $&done_flag"
echo "trim_end = $&trim_flag"

* OFFSET AFTER THE SEARCH
let vos = 1000 * (v(pd) - v(vref))
meas tran offset_mv avg vos from=2.8m to=2.88m
meas tran out_dark avg v(out) from=2.8m to=2.88m

* TRANSIMPEDANCE
meas tran out_full avg v(out) from=2.97m to=3m
let gain_kohm = (out_full - out_dark) / 28u / 1000
echo "gain_kohm = $&gain_kohm"
.endc

.end
