.subckt mpd_delay vdd vss enable vbp release hold

* ENABLE
xenb enb enable vdd vss sg13g2_inv_1                            $ drives only the reset switch, the feedback gate and the output gate

* CHARGING SOURCE
* Five one-finger copies of the bias reference in series carry a tenth of
* ibias with the reference's own L, so the ratio holds over process, and the
* stack keeps the current within 1 % over the whole ramp. vbp sits at vdd in
* power-down, so the source is off with enable.
xs0 vdd vbp s1 vdd sg13_lv_pmos w=4.85u l=0.5u ng=1             $ one finger of the reference xmp
xs1 s1 vbp s2 vdd sg13_lv_pmos w=4.85u l=0.5u ng=1              $ same
xs2 s2 vbp s3 vdd sg13_lv_pmos w=4.85u l=0.5u ng=1              $ same
xs3 s3 vbp s4 vdd sg13_lv_pmos w=4.85u l=0.5u ng=1              $ same
xs4 s4 vbp ramp vdd sg13_lv_pmos w=4.85u l=0.5u ng=1            $ same, five in series for 1 uA

* TIMING CAPACITOR AND RESET
xc0 ramp vss cap_cmim w=26.8u l=26.8u                           $ about 1.08 pF, the pair centres the delay in 1 to 2 us
xc1 ramp vss cap_cmim w=26.8u l=26.8u                           $ same
xrs ramp enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1              $ empties the capacitor in about 30 ns, L keeps its leakage off the ramp at ff, 85 C

* RAMP READER
* Three series devices each side at the kit inverter's 1:1.5 ratio trip at
* vdd/2 as the kit cells do, and draw at most about 5 uA while the ramp
* passes slowly through the trip point. sg13g2_inv_1 there would draw 45 uA
* at ff and 85 C.
xrn0 det ramp rn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ narrow for a low crossover current
xrn1 rn1 ramp rn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ same
xrn2 rn2 ramp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          $ same
xrp0 det ramp rp1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1         $ 1.5 times the NMOS, as in sg13g2_inv_1
xrp1 rp1 ramp rp2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1         $ same
xrp2 rp2 ramp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1         $ same

* SNAP
* Once release rises, hold pulls the ramp to vdd, so det leaves the reader's
* window at once and release cannot chatter. Taken from hold rather than det,
* because a loop closed round the reader alone stopped the channel's wake-up
* transient with a step too small. xfe breaks the path in power-down so that
* the reset switch never fights it.
xfe fb enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ off while enable is low
xfb ramp hold fb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ lifts the ramp to vdd in about 30 ns, a wider one leaks into the ramp at ff, 85 C and trips early

* OUTPUTS
xrel release det enb vdd vss sg13g2_nor2_1                      $ enable low clears release at once, whatever the ramp
xhold hold release vdd vss sg13g2_inv_1                         $ complement

* WIRE LOADS
xw1 ramp vss cparasitic c=5f
xw2 det vss cparasitic c=2f
xw3 release vss cparasitic c=10f
xw4 hold vss cparasitic c=10f

.ends mpd_delay
