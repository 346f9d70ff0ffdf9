* ==============================================================================
* vco_bank.sp  4-bit switched MIM capacitor bank of the tank
* ==============================================================================

* Each bit is MIM, NMOS switch, MIM, in units of 60 fF a side (30 fF differential). A high
* bit closes the switch and adds the series pair to the tank. The switch nodes are tied
* to the inverted bit through rppd. The inverters run from vplate, 0.7 of vdd, so the
* plates of an open switch sit at 0.84 V (typical) and peak at 1.3 V at fast instead of
* 1.7 V.

.subckt vco_bank tank_p tank_n band3 band2 band1 band0 vdd vss

* ------------------------------------------------------------------ bit 3, 8 units
xtop3_p  tank_p plate3_p         cap_cmim w=6.3u l=50.4u                  $ 480 fF
xtop3_n  tank_n plate3_n         cap_cmim w=6.3u l=50.4u
xsw3     plate3_p band3 plate3_n vss sg13_lv_nmos w=160u l=0.13u ng=64    $ 20 um a unit, Q near 40 at 4 GHz
xbias3_p plate3_p band3_n vss    rppd w=0.5u l=80u                        $ 40 kohm, far above the unit reactance
xbias3_n plate3_n band3_n vss    rppd w=0.5u l=80u
xinv3_p  band3_n band3 vplate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv3_n  band3_n band3 vss vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------ bit 2, 4 units
xtop2_p  tank_p plate2_p         cap_cmim w=6.3u l=25.2u                  $ 240 fF
xtop2_n  tank_n plate2_n         cap_cmim w=6.3u l=25.2u
xsw2     plate2_p band2 plate2_n vss sg13_lv_nmos w=80u l=0.13u ng=32
xbias2_p plate2_p band2_n vss    rppd w=0.5u l=80u
xbias2_n plate2_n band2_n vss    rppd w=0.5u l=80u
xinv2_p  band2_n band2 vplate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv2_n  band2_n band2 vss vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------ bit 1, 2 units
xtop1_p  tank_p plate1_p         cap_cmim w=6.3u l=12.6u                  $ 120 fF
xtop1_n  tank_n plate1_n         cap_cmim w=6.3u l=12.6u
xsw1     plate1_p band1 plate1_n vss sg13_lv_nmos w=40u l=0.13u ng=16
xbias1_p plate1_p band1_n vss    rppd w=0.5u l=80u
xbias1_n plate1_n band1_n vss    rppd w=0.5u l=80u
xinv1_p  band1_n band1 vplate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv1_n  band1_n band1 vss vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------ bit 0, 1 unit
xtop0_p  tank_p plate0_p         cap_cmim w=6.3u l=6.3u                   $ 60 fF
xtop0_n  tank_n plate0_n         cap_cmim w=6.3u l=6.3u
xsw0     plate0_p band0 plate0_n vss sg13_lv_nmos w=20u l=0.13u ng=8
xbias0_p plate0_p band0_n vss    rppd w=0.5u l=80u
xbias0_n plate0_n band0_n vss    rppd w=0.5u l=80u
xinv0_p  band0_n band0 vplate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv0_n  band0_n band0 vss vss   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------ off-state plate bias
xrplate_t vdd    vplate vss      rppd w=0.5u l=38.2u                      $ 20 kohm
xrplate_b vplate vss    vss      rppd w=0.5u l=90.1u                      $ 47 kohm, 0.7 of vdd at 18 uA
xcplate   vplate vss             cap_cmim w=20u l=20u                     $ 0.6 pF, takes the plate ripple

* ------------------------------------------------------------------ fixed tank capacitance
xcfix    tank_p tank_n           cap_cmim w=23.5u l=23.5u                 $ 0.83 pF, sets the top of the range

* ------------------------------------------------------------------ estimated wire load
cw_plate3_p plate3_p vss 2f
cw_plate3_n plate3_n vss 2f
cw_band3_n  band3_n  vss 2f
cw_plate2_p plate2_p vss 2f
cw_plate2_n plate2_n vss 2f
cw_band2_n  band2_n  vss 2f
cw_plate1_p plate1_p vss 2f
cw_plate1_n plate1_n vss 2f
cw_band1_n  band1_n  vss 2f
cw_plate0_p plate0_p vss 2f
cw_plate0_n plate0_n vss 2f
cw_band0_n  band0_n  vss 2f
cw_vplate   vplate   vss 2f
.ends vco_bank
