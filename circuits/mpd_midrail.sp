.subckt mpd_midrail vdd vss en vref mid

* ENABLE
xinv enb en vdd vss sg13g2_inv_1

* REFERENCE
* The trim reference is vref itself, the level the channel's output rests at,
* passed through a switch and filtered. The search then nulls the offset with
* the op-amp's output where it rests, at every corner and supply, so the
* trimmed offset carries no shift (Vmid - Vrest)/A0. A divider of vdd left
* one that followed the supply: 0.03 to 0.10 mV at vdd/4 and -0.008 to
* +0.016 mV at vdd/6 over tt, slow and fast
* (doc/failures/trim_mean_after_netlist_change.rst).
xsw vref en ref_sw vss sg13_lv_nmos w=1u l=0.5u ng=1        $ switch, a few kOhm at 0.2 V against the 200 kOhm filter resistor
xr ref_sw mid vss rppd w=0.5u l=47u b=7                     $ 200 kOhm, with the caps a 0.8 us filter for the latch's kickback

* OFF STATE
* mid is pulled to vss while disabled so that the latch input is defined; the
* switch is then open, so vref carries only its leakage.
xmoff mid enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1     $ weak, on only while en is low

* DECOUPLING
* All to vss: mid follows vref, not vdd. The latch's kickback charge lands here
* and drains to vref through the resistor.
xcb0 mid vss cap_cmim w=26u l=26u                         $ about 1 pF, four units hold the latch kickback near 10 mV
xcb1 mid vss cap_cmim w=26u l=26u                         $ unit
xcb2 mid vss cap_cmim w=26u l=26u                         $ unit
xcb3 mid vss cap_cmim w=26u l=26u                         $ unit

.ends mpd_midrail
