* ==============================================================================
* cml2cmos.sp  CML to CMOS converter for the cell 2 output
* ==============================================================================

.subckt cml2cmos in_p in_n out ibias vdd vss

* bias
xdiode  ibias  ibias  vss  vss  sg13_lv_nmos  w=2u  l=0.26u                 $ 50 uA reference

* amplifier
xpair_p  mirror  in_p    tail   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2    $ full steer on the 0.4 V swing
xpair_n  amp     in_n    tail   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2    $ as xpair_p
xload_d  mirror  mirror  vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2    $ mirror diode
xload_m  amp     mirror  vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2    $ mirror output
xtail    tail    ibias   vss    vss  sg13_lv_nmos  w=8u    l=0.26u  ng=2    $ 200 uA, slews the first inverter in 30 ps

* inverters
* The first inverter trips below the middle of the amplifier swing, because
* the mirror output rises slower than it falls. At mid-swing fo2 was high
* for only 40% of its period at slow.
xinv1_p  mid  amp  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2            $ trip point near 0.5 V
xinv1_n  mid  amp  vss  vss  sg13_lv_nmos  w=2u    l=0.13u                  $ trip point near 0.5 V
xinv2_p  out  mid  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2            $ 35 fF of clock gates and wire
xinv2_n  out  mid  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2            $ 35 fF of clock gates and wire

* estimated wire load
cw_mirror  mirror  vss  2f
cw_amp     amp     vss  2f
cw_tail    tail    vss  2f
cw_mid     mid     vss  2f
.ends
