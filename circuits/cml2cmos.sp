* ==============================================================================
* cml2cmos.sp  CML to CMOS converter for the cell 2 output
* ==============================================================================

.subckt cml2cmos in_p in_n out ibias vdd vss

* bias
xdiode  ibias  ibias  vss  vss  sg13_lv_nmos  w=2u  l=0.26u                 $ 50 uA reference

* amplifier
* The amplifier runs at 400 uA, because at 200 uA its slow rise and the two
* inverters after it took 270 ps of the mod3 return at slow. The pair stays
* at 2 um: a doubled pair loaded cell 2's output and lowered the fo2 duty
* cycle at slow by 3 points.
xpair_p  mirror  in_p    tail   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2    $ full steer on the 0.4 V swing, light load on fo2_p
xpair_n  amp     in_n    tail   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2    $ as xpair_p
xload_d  mirror  mirror  vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ mirror diode, 2x with the tail
xload_m  amp     mirror  vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    $ mirror output, 2x with the tail
xtail    tail    ibias   vss    vss  sg13_lv_nmos  w=16u   l=0.26u  ng=2    $ 400 uA, slews the first inverter in 30 ps

* inverters
* The first inverter trips below the middle of the amplifier swing, because
* the mirror output rises slower than it falls. Its trip point moves the fo2
* duty cycle by 4 to 5 points per um moved between its two devices, alike at
* slow and fast, so it is set on the extracted cells at every corner together.
xinv1_p  mid  amp  vdd  vdd  sg13_lv_pmos  w=4.2u  l=0.13u  ng=2            $ centres the duty cycle, 4.5 um left 45.3% at tt
xinv1_n  mid  amp  vss  vss  sg13_lv_nmos  w=3.8u  l=0.13u  ng=2            $ as xinv1_p
xinv2_p  out  mid  vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4            $ 60 fF of clock gates, search counter and wire
xinv2_n  out  mid  vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2            $ 60 fF of clock gates, search counter and wire

* estimated wire load
cw_mirror  mirror  vss  2f
cw_amp     amp     vss  2f
cw_tail    tail    vss  2f
cw_mid     mid     vss  2f
.ends
