.subckt mpd_midrail vdd vss en mid

* ENABLE
xinv enb en vdd vss sg13g2_inv_1

* DIVIDER
xmt top enb vdd vdd sg13_lv_pmos w=8u l=1u ng=2           $ top switch, long L holds its off leakage near 4 nA at ff, 85 C
xrt top mid vss rppd w=0.5u l=47u b=7                     $ 200 kOhm, 3 uA at 1.2 V while on
xrb mid bot vss rppd w=0.5u l=47u b=7                     $ matched to xrt
xmb bot en vss vss sg13_lv_nmos w=1.8u l=1u ng=1          $ bottom switch, Ron close to the top one so the ratio holds

* OFF STATE
* mid is pulled to vss while disabled so that the latch input is defined. Both
* switches are then open, so only leakage flows.
xmoff mid enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1     $ weak, on only while en is low

* DECOUPLING
* Split between the rails so that mid follows vdd/2 above the divider's corner.
xct vdd mid cap_cmim w=36u l=36u                          $ about 1.9 pF, holds the latch kickback to about 10 mV
xcb mid vss cap_cmim w=36u l=36u                          $ matched to xct

* WIRE LOADS
xw1 mid vss cparasitic c=10f

.ends mpd_midrail
