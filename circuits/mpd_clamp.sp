.subckt mpd_clamp vdd vss sum out vref vbp clamp_off level_off powerdown hold release

* POWER-DOWN SWITCHES
* A T switch: in operation its middle node sits on vref, so the device on sum
* sees no drain-source voltage and the off leakage of the other two comes from vref.
xsd0 sum hold sd vss sg13_lv_nmos w=12u l=0.13u ng=2            $ minimum L, whose leakage is the lowest in this kit
xsd1 sd hold vss vss sg13_lv_nmos w=12u l=0.13u ng=2            $ the pair holds sum within 50 mV of vss at 280 uA
xsdr sd release vref vss sg13_lv_nmos w=1u l=0.13u ng=1         $ carries only leakage
xod out powerdown vss vss sg13_lv_nmos w=2u l=0.13u ng=1        $ only holds out against leakage, the output stage is off

* LEVEL AMPLIFIER
* The pair is skewed 1:4, so the amplifier balances with sum about
* n Ut ln 4 (about 46 mV at 27 C) below vref, where the main loop no longer holds it.
* Both halves are mirrored to the gate, so it can rise close to vdd and the
* follower carries 1 mA at that level.
xct tail vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1             $ 1 uA from vbp
xca da sum tail vdd sg13_lv_pmos w=2u l=1u ng=1                 $ sum side
xcb db vref tail vdd sg13_lv_pmos w=8u l=1u ng=1                $ four times xca
xcma da da vss vss sg13_lv_nmos w=32u l=4u ng=2                  $ mirror diode, wide for weak inversion
xcmb db db vss vss sg13_lv_nmos w=32u l=4u ng=2                  $ mirror diode
xcna pa da vss vss sg13_lv_nmos w=32u l=4u ng=2                  $ sum side to the PMOS mirror
xcpa pa pa vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1              $ PMOS mirror diode, 1.25 times xcpo
xcpo cg pa vdd vdd sg13_lv_pmos w=1u l=2u ng=1                  $ pushes the clamp gate; the 0.8 ratio takes back part of the NMOS mirror's gain at its large Vds, so the gate rests within 30 mV of vss and the 1 mA level stays inside 80 mV (doc/failures/clamp_level_mirror_gain.rst)
xco cg db vss vss sg13_lv_nmos w=32u l=4u ng=2                   $ pulls the clamp gate; in weak inversion it holds the gate within about Ut of vss at rest
xcp cg vss cap_cmim w=26u l=26u                                 $ about 1 pF, the dominant pole of the level loop
xoff cg level_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ holds the level path off in trim, power-down and the release wait

* SLEW BOOST COMPARATOR
* Skewed 1:27 in width, three times the level amplifier's skew, so it stays off at
* rest and in steady overload and trips about 110 mV below vref at 27 C.
xft ft vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1                $ 2 uA from vbp
xftc ft vss cap_cmim w=18u l=18u                                $ about 0.5 pF, charge for the first nanosecond of a fast fall
xfa fa sum ft vdd sg13_lv_pmos w=1u l=0.13u ng=1                 $ sum side
xfb fd vref ft vdd sg13_lv_pmos w=27u l=0.13u ng=3               $ 27 times xfa
xfm fd fd vss vss sg13_lv_nmos w=1u l=1u ng=1                   $ mirror diode
xfo fa fd vss vss sg13_lv_nmos w=1u l=1u ng=1                   $ mirror output, 1:1
xfaoff fa clamp_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ holds the comparator off in trim and power-down

* SLEW BOOST DRIVE
* Once the comparator trips, a 50 uA replica sets the boost follower's gate,
* so the follower carries about 500 uA with sum at vss and less above it.
xfn fn fa vss vss sg13_lv_nmos w=2u l=0.13u ng=1                $ trips near its threshold against 1 uA
xfl fn vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1                $ 1 uA load, carries nothing at rest
xfs fs vbp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5               $ 50 uA from vbp while the boost acts
xfw fg fn fs vdd sg13_lv_pmos w=4u l=0.13u ng=1                 $ passes the 50 uA while fn is low
xfr fg fg vss vss sg13_lv_nmos w=4u l=0.13u ng=1                $ replica of a tenth of the boost follower
xfp fg fn vss vss sg13_lv_nmos w=2u l=0.13u ng=1                $ holds the boost follower's gate at vss at rest
xfh fg hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1               $ holds it off until sum is released; takes the 50 uA while it waits

* CLAMP
xfol vdd cg sum vss sg13_lv_nmos w=40u l=0.13u ng=4             $ 1 mA within the level amplifier's swing, about 1 nA off at 85 C
xfast vdd fg sum vss sg13_lv_nmos w=40u l=0.13u ng=4            $ ten replicas, off at rest with its gate at vss

* WIRE LOADS
xw1 cg vss cparasitic c=5f
xw2 fg vss cparasitic c=5f
xw3 fa vss cparasitic c=2f

.ends mpd_clamp
