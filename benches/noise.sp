noise: input-referred current noise of the channel at zero photocurrent, in both ranges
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

* REFERENCE AND SUPPLY NOISE DENSITIES
* The densities the channel must tolerate, in nV/rtHz. A run with both at
* zero gives the channel's own noise.
.param vref_noise_nv = 10
.param vdd_noise_nv = 100

* SUPPLIES
* The bench logic has its own supply so that it stays out of the channel's current.
vsup vdd_clean 0 {vdd}
evdd vdd vdd_clean vdd_noise 0 0
vlogic vdd_logic 0 {vdd}

* PHOTODIODE
* The photocurrent source is the noise input. Its DC value is zero, so only
* the dark current flows.
ipd pd 0 dc 0 ac 1
idk pd 0 {idark}
cpd pd 0 {cpd}
rsh pd 0 1g

* REFERENCE AND BIAS
vref vref_clean 0 {vref}
evref vref_src vref_clean vref_noise 0 0
rref vref_src vref_in 100
iib vdd ibias {ibias}

* NOISE GENERATORS
* A lone resistor's thermal noise, 4kTR at the corner's temperature, scaled
* by the controlled sources above to the stated density. Their gains stay at
* zero until the control block sets them.
rvref_noise vref_noise 0 1meg
rvdd_noise vdd_noise 0 1meg
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg noisy=0

* The control language reads parameters only through node voltages.
vvref_density vref_density 0 {vref_noise_nv}
vvdd_density vdd_density 0 {vdd_noise_nv}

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
op
let vdd_now = v(vdd_clean)
set vdd_now = "$&vdd_now"
let kelvin = v(kelvin)
let resistor_density = sqrt(4 * 1.380649e-23 * kelvin * 1e6)
let vref_gain = v(vref_density) * 1e-9 / resistor_density
let vdd_gain = v(vdd_density) * 1e-9 / resistor_density
set vref_gain = "$&vref_gain"
set vdd_gain = "$&vdd_gain"

* CHANNEL ALONE
noise v(out) ipd dec 50 1k 2meg 1

* SPOT NOISE
* At 50 points a decade from 1 kHz, points 0 and 150 fall on 1 kHz and 1 MHz.
setplot noise1
let spot_1k_pa = inoise_spectrum[0] * 1e12
let spot_1meg_pa = inoise_spectrum[150] * 1e12
if abs(frequency[150] / 1e6 - 1) < 1e-6
  echo "spot_1k_pa = $&spot_1k_pa"
  echo "spot_1meg_pa = $&spot_1meg_pa"
end

* INTEGRATED NOISE
* The noise of an OSDI device is stored under its name with a trailing space.
setplot noise2
let rf_rms_na = "inoise_total_n.xchan.xfb.xrf.nr1 " * 1e9
echo "rf_rms_na = $&rf_rms_na"
let decade_total = inoise_total
set decade_total = "$&decade_total"

* BAND EDGE
* The decade sweep ends on its last point below 2 MHz (1.995 MHz), so a
* two-point sweep adds the rest of the band to each total.
let last_point = noise1.frequency[length(noise1.frequency) - 1]
set last_point = "$&last_point"
noise v(out) ipd lin 2 $last_point 2meg 1
let in_rms_na = sqrt($decade_total * $decade_total + inoise_total * inoise_total) * 1e9
echo "in_rms_na = $&in_rms_na"

* WITH REFERENCE AND SUPPLY NOISE
alter evref gain = $vref_gain
alter evdd gain = $vdd_gain
noise v(out) ipd dec 50 1k 2meg 1
let vref_rms_na = inoise_total_rvref_noise * 1e9
let vdd_rms_na = inoise_total_rvdd_noise * 1e9
echo "vref_share_na = $&vref_rms_na"
echo "vdd_share_na = $&vdd_rms_na"
let decade_total = inoise_total
set decade_total = "$&decade_total"
noise v(out) ipd lin 2 $last_point 2meg 1
let in_rms_supply_na = sqrt($decade_total * $decade_total + inoise_total * inoise_total) * 1e9
echo "in_rms_supply_na = $&in_rms_supply_na"

* HIGH RANGE
* The channel's own noise, with the reference and supply generators off again.
alter evref gain = 0
alter evdd gain = 0
alter vrange dc = $vdd_now
noise v(out) ipd dec 50 1k 2meg 1
let decade_total = inoise_total
set decade_total = "$&decade_total"
noise v(out) ipd lin 2 $last_point 2meg 1
let in_high_rms_na = sqrt($decade_total * $decade_total + inoise_total * inoise_total) * 1e9
echo "in_high_rms_na = $&in_high_rms_na"
.endc
.end
