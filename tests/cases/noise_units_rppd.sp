noise units: lone rppd driven by an ideal current source
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27

* NOISE DEVICE
* The source carries no DC current, so the resistor shows no flicker noise.
inoise 0 n dc 0 ac 1
xr n 0 0 rppd w=2u l=193u

* RESISTANCE COPY
* A second resistor of the same size carries 1 uA to give its DC value.
iprobe 0 p dc 1u
xrp p 0 0 rppd w=2u l=193u

.control
pre_osdi {osdi}/r3_cmc.osdi
set num_threads=1
op
let resistance = v(p) / 1e-6
echo "resistance = $&resistance"
noise v(n) inoise dec 50 1k 2meg
setplot noise1
let spot = inoise_spectrum[0]
echo "spot = $&spot"
setplot noise2
echo "total = $&inoise_total"
.endc
.end
