.subckt mpd_latch vdd vss clk inp inn q

* INPUT PAIR AND TAIL
xm1 di_p inp tail vss sg13_lv_nmos w=4u l=2u ng=1        $ long L for matching, area held at 8 um2 since the tail kick through Cgs grows with it
xm2 di_n inn tail vss sg13_lv_nmos w=4u l=2u ng=1        $ matched to xm1
xm0 tail clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1       $ tail switch, the only path to vss while clk is high

* REGENERATION
xm3 out_p out_n di_p vss sg13_lv_nmos w=1u l=0.5u ng=1   $ cross-coupled NMOS, L above minimum for matching
xm4 out_n out_p di_n vss sg13_lv_nmos w=1u l=0.5u ng=1   $ matched to xm3
xm5 out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1    $ cross-coupled PMOS, restores the high side
xm6 out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1    $ matched to xm5

* RESET
xm7 out_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ precharge, resets within a few ns
xm8 out_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ precharge
xm9 di_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ precharges the input-pair drains to clear the last decision
xm10 di_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ precharge

* OUTPUT BUFFERS
* The buffers keep the NAND inputs off out_p and out_n. A NAND input's
* charge depends on the state that q holds, and that imbalance read as
* more than 10 mV of offset in favour of the last decision.
xbp set_n out_p vdd vss sg13g2_buf_1
xbn clear_n out_n vdd vss sg13g2_buf_1

* SR OUTPUT LATCH
* out_p falls first when inp is above inn, which sets q. Both
* outputs sit high during reset, so the NAND pair holds q.
xs q set_n qb vdd vss sg13g2_nand2_1
xr qb clear_n q vdd vss sg13g2_nand2_1

* WIRE LOADS
xw1 out_p vss cparasitic c=2f
xw2 out_n vss cparasitic c=2f
xw3 di_p vss cparasitic c=1f
xw4 di_n vss cparasitic c=1f
xw5 q vss cparasitic c=5f

.ends mpd_latch
