noise units: ideal resistor driven by an ideal current source
.temp 27

inoise 0 n dc 0 ac 1
rnoise n 0 10k

.control
set num_threads=1
echo "resistance = 10000"
noise v(n) inoise dec 50 1k 2meg
setplot noise1
let spot = inoise_spectrum[0]
echo "spot = $&spot"
setplot noise2
echo "total = $&inoise_total"
.endc
.end
