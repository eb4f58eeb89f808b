mpd_latch decision, delay, offset and idle current
.include circuits/mpd_latch.sp

* SUPPLIES
vlatch vdd 0 {vdd}
vlogic vdl 0 {vdd}

* CLOCK
* Seven evaluations from 20 us, then the source stays high and the
* latch rests in reset with the clock stopped.
vck ckin 0 pulse({vdd} 0 20u 5n 5n 50u 100u 7)
xinv clk ckin vdl 0 sg13g2_inv_1

* INPUTS
* inp steps -10, +10, -10, +1, -1, +1, -1 mV about the trim reference (vref), one value
* for each evaluation. vofs is zero here and is moved by the offset search.
vmid mid 0 {vref}
vofs mid_ofs mid dc 0
vstep src_p mid_ofs pwl(0 -10m 95u -10m 96u 10m 195u 10m 196u -10m 295u -10m 296u 1m
+ 395u 1m 396u -1m 495u -1m 496u 1m 595u 1m 596u -1m)

* The op-amp output is taken as 50 kOhm open loop with the ADC's 2 pF.
* The reference is the Thevenin view of mpd_midrail, 200 kOhm and 4 pF.
rsp src_p inp 50k
cadc inp 0 2p
rsn mid inn 200k
cmid inn 0 4p

xdut vdd 0 clk inp inn q mpd_latch

* chgtol holds each node's charge error to its own charge, not to 1e-14 C: with its inputs at
* vref the latch regenerates slowly at ss and -40 C, and at the ss_bcs crossing the run stopped
* with "Timestep too small" on clk during a decision without it (doc/failures/latch_bench_timestep.rst).
.option method=gear reltol=1e-4 chgtol=1e-16
.save v(clk) v(q) v(inp) v(inn) v(src_p) v(mid) v(vdd) i(vlatch)

.control
tran 2n 800u 0 20n
let half = v(vdd)[0] / 2

* DECISIONS
let vq = v(q)
meas tran q_first find vq at=65u
meas tran q_p10 find vq at=165u
meas tran q_m10 find vq at=265u
meas tran q_p1a find vq at=365u
meas tran q_m1a find vq at=465u
meas tran q_p1b find vq at=565u
meas tran q_m1b find vq at=665u
let decision_p10mv = q_p10 gt half
let decision_m10mv = q_m10 gt half
let decision_p1mv_first = q_p1a gt half
let decision_m1mv_first = q_m1a gt half
let decision_p1mv_second = q_p1b gt half
let decision_m1mv_second = q_m1b gt half
echo "decision_p10mv = $&decision_p10mv"
echo "decision_m10mv = $&decision_m10mv"
echo "decision_p1mv_first = $&decision_p1mv_first"
echo "decision_m1mv_first = $&decision_m1mv_first"
echo "decision_p1mv_second = $&decision_p1mv_second"
echo "decision_m1mv_second = $&decision_m1mv_second"
set decided_p10 = "$&decision_p10mv"
set decided_m10 = "$&decision_m10mv"

* DELAY
* From the clock edge to the first q crossing after it. At 1 mV the
* delay is printed only where the decision flipped q, because a sample
* whose offset exceeds 1 mV leaves q where it was.
meas tran tclk2 when v(clk)=$&half rise=2
meas tran tq2 when v(q)=$&half cross=1 from=$&tclk2
meas tran tclk3 when v(clk)=$&half rise=3
meas tran tq3 when v(q)=$&half cross=1 from=$&tclk3
let delay_p10mv_ns = (tq2 - tclk2) * 1e9
let delay_m10mv_ns = (tq3 - tclk3) * 1e9
echo "delay_p10mv_ns = $&delay_p10mv_ns"
echo "delay_m10mv_ns = $&delay_m10mv_ns"
if decision_m10mv = 0
  if decision_p1mv_first = 1
    meas tran tclk4 when v(clk)=$&half rise=4
    meas tran tq4 when v(q)=$&half cross=1 from=$&tclk4
    let delay_p1mv_ns = (tq4 - tclk4) * 1e9
    echo "delay_p1mv_ns = $&delay_p1mv_ns"
    if decision_m1mv_first = 0
      meas tran tclk5 when v(clk)=$&half rise=5
      meas tran tq5 when v(q)=$&half cross=1 from=$&tclk5
      let delay_m1mv_ns = (tq5 - tclk5) * 1e9
      echo "delay_m1mv_ns = $&delay_m1mv_ns"
    end
  end
end

* KICKBACK
let kick_p = v(inp) - v(src_p)
let kick_n = v(inn) - v(mid)
meas tran kick_p_max max kick_p from=210u to=270u
meas tran kick_p_min min kick_p from=210u to=270u
meas tran kick_n_max max kick_n from=210u to=270u
meas tran kick_n_min min kick_n from=210u to=270u
let kick = max(abs(kick_p_max), abs(kick_p_min))
let kick = max(kick, max(abs(kick_n_max), abs(kick_n_min)))
let kickback_mv = kick * 1e3
echo "kickback_mv = $&kickback_mv"
let kick_diff = kick_p - kick_n
meas tran kick_diff_max max kick_diff from=210u to=270u
meas tran kick_diff_min min kick_diff from=210u to=270u
let kickback_diff_mv = max(abs(kick_diff_max), abs(kick_diff_min)) * 1e3
echo "kickback_diff_mv = $&kickback_diff_mv"

* IDLE CURRENT
let ilatch = -i(vlatch)
meas tran idd_eval avg ilatch from=630u to=670u
meas tran idd_reset avg ilatch from=730u to=800u
let idd_eval_na = idd_eval * 1e9
let idd_reset_na = idd_reset * 1e9
echo "idd_eval_na = $&idd_eval_na"
echo "idd_reset_na = $&idd_reset_na"

* OFFSET SEARCH
* Only the first evaluation is run, where vstep is -10 mV, so vofs
* carries the input difference plus 10 mV. Every tran opens a new plot,
* so the search state is kept in variables.
set half_v = "$&half"
set bad_v = 0

alter vofs dc = -10m
tran 2n 60u 0 20n
meas tran q_low find v(q) at=55u
if q_low gt $half_v
  set bad_v = 1
end

alter vofs dc = 30m
tran 2n 60u 0 20n
meas tran q_high find v(q) at=55u
if q_high lt $half_v
  set bad_v = 1
end

set low_v = -20m
set high_v = 20m
repeat 12
  let trial = ($low_v + $high_v) / 2
  let setting = trial + 10m
  alter vofs dc = $&setting
  tran 2n 60u 0 20n
  meas tran q_trial find v(q) at=55u
  let trial = ($low_v + $high_v) / 2
  if q_trial gt $half_v
    set high_v = "$&trial"
  else
    set low_v = "$&trial"
  end
end

let offset_mv = ($low_v + $high_v) / 2 * 1e3
if $bad_v = 0
  echo "offset_mv = $&offset_mv"
else
  echo "offset search: input offset outside +-20 mV"
end

* DECISIONS ABOUT THE TRIP POINT
* The same 1 mV steps, taken about the offset just found, show the
* resolution that the trim search relies on.
set trip_v = "$&offset_mv"
let setting = $trip_v * 1e-3 + 1m + 10m
alter vofs dc = $&setting
tran 2n 60u 0 20n
meas tran q_trip_p1 find v(q) at=55u
let decision_trip_p1mv = q_trip_p1 gt $half_v
echo "decision_trip_p1mv = $&decision_trip_p1mv"
set decided_trip_p1 = "$&decision_trip_p1mv"
let setting = $trip_v * 1e-3 - 1m + 10m
alter vofs dc = $&setting
tran 2n 60u 0 20n
meas tran q_trip_m1 find v(q) at=55u
let decision_trip_m1mv = q_trip_m1 gt $half_v
echo "decision_trip_m1mv = $&decision_trip_m1mv"

* WRONG DECISIONS
* +-10 mV about the reference and +-1 mV about the trip point, the cases that
* the trim search depends on.
let wrong_decisions = (1 - $decided_p10) + $decided_m10 + (1 - $decided_trip_p1) + decision_trip_m1mv
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
