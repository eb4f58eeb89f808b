.subckt mpd_feedback out sum y vss high

* LOW RANGE
xrf out sum vss rppd w=2u l=193u                             $ 25 kOhm at tt; 2 um wide for matching and current density
xcf sum out cap_cmim w=36u l=36u                             $ about 2 pF, sets the closed-loop bandwidth near 1/(2 pi Rf Cf); top plate on the quiet node

* HIGH RANGE
* Nine copies of the Rf unit give 25/9 kOhm, so Rf1 || Rf2 is a tenth of Rf1
* and the two ranges track. Three copies of the Cf unit give 8 pF in all.
xrf2_0 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_1 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_2 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_3 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_4 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_5 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_6 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_7 out y vss rppd w=2u l=193u                            $ Rf unit
xrf2_8 out y vss rppd w=2u l=193u                            $ Rf unit
xcf2_0 y out cap_cmim w=36u l=36u                            $ Cf unit, top plate on the sensed node y
xcf2_1 y out cap_cmim w=36u l=36u                            $ Cf unit
xcf2_2 y out cap_cmim w=36u l=36u                            $ Cf unit

* RANGE SWITCH
* The op-amp senses y, so Ron2 enters the gain only through Rf1, as
* -Ron2/(Rf1 + Rf2).
xs2 y high sum vss sg13_lv_nmos w=20u l=0.13u ng=4          $ 39 Ohm at fast to 68 Ohm at slow, so at most 19 mV of bias shift at 280 uA

.ends mpd_feedback
