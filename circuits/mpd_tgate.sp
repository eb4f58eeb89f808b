.subckt mpd_tgate a b en enb vdd vss

* SWITCH PAIR
xmn a en b vss sg13_lv_nmos w=5u l=0.13u ng=2             $ sets Ron at 0.2 V, about 320 Ohm at ss, 1.08 V, -40 C
xmp a enb b vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ only conducts near vdd, kept small for capacitance

.ends mpd_tgate
