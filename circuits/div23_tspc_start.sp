* ==============================================================================
* div23_tspc_start.sp  divider start flop, align taken on delayed fo2
* ==============================================================================

* The fo2 edge that takes align sets the first divider edge. Over the release
* phases it spans one fo2 period, plus one input period at ratio 21, because
* cell 1 swallows only after mod2 has been high and the start state has mod2
* low. That leaves 0.16 ns of the 0.05 to 1.45 ns window for the spread from
* fast to slow. The release flop, the retime flop and the setup of this flop
* push the span later at slow, and the clock delay pulls it earlier by about
* twice as much at slow as at fast. The RC delay on d sets the span's place,
* and it grows only about 1.3 times from fast to slow.
.subckt div23_tspc_start d fi q vdd vss

* clock delay
* Eight equal inverters rather than fewer slow ones, because fo2 is high for
* only 0.25 ns at slow and a slow stage swallows the pulse. Ten stages put the
* falling q 0.82 ns after the fo2 edge at slow, past its low phase, and the
* first edge came one fo2 period late (release deck, ratio 21, schematic).
xdl1_p  dl1   fi    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ about 30 ps a stage at fast
xdl1_n  dl1   fi    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ about 30 ps a stage at fast
xdl2_p  dl2   dl1   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ equal stages
xdl2_n  dl2   dl1   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ equal stages
xdl3_p  dl3   dl2   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ equal stages
xdl3_n  dl3   dl2   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ equal stages
xdl4_p  dl4   dl3   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ equal stages
xdl4_n  dl4   dl3   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ equal stages
xdl5_p  dl5   dl4   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ equal stages
xdl5_n  dl5   dl4   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ equal stages
xdl6_p  dl6   dl5   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ equal stages
xdl6_n  dl6   dl5   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ equal stages
xdl7_p  dl7   dl6   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ equal stages
xdl7_n  dl7   dl6   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ equal stages
xdl8_p  ck    dl7   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u               $ four clocked gates, 9 um
xdl8_n  ck    dl7   vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ four clocked gates, 9 um

* data delay
xrd     d     dr    vss        rppd          w=0.5u  l=4.45u b=0           $ places the span
xcd_n   vss   dr    vss   vss  sg13_lv_nmos  w=2u    l=2u                  $ gate load of the data delay
xcd_p   vdd   dr    vdd   vdd  sg13_lv_pmos  w=2u    l=2u                  $ gate load of the data delay

* squaring
* The RC edge is squared before the flop, because a slow edge at the input
* stage left x half-way through a whole high phase of ck, and q then released
* the cells only half-way (release bench at tt, ratio 21, schematic).
xsq1_p  drb   dr    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2         $ trips high, takes a falling dr early
xsq1_n  drb   dr    vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ trips high, takes a falling dr early
xsq2_p  ds    drb   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ input stage and 2 fF wire
xsq2_n  ds    drb   vss   vss  sg13_lv_nmos  w=2u    l=0.13u               $ input stage and 2 fF wire

* input stage, transparent while ck is low
xup1    mid1  ds    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u               $ stacked pair, short setup at slow
xclk1   x     ck    mid1  vdd  sg13_lv_pmos  w=2u    l=0.13u               $ stacked pair, short setup at slow
xdown1  x     ds    vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ half the stacked pmos

* precharge stage
xpre2   y     ck    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ precharge within half a period
xeval2  y     x     mid2  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair, clock to release is the budget
xclk2   mid2  ck    vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair, clock to release is the budget

* output stage, qb holds d inverted while ck is low
xup3    qb    y     vdd   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2         $ rising qb is the release edge
xclk3   qb    ck    mid3  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair
xdown3  mid3  y     vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair

* output inverter
* The falling q releases the cells and is the one that counts, so the nmos is
* the wider device.
xbuf_p  q     qb    vdd   vdd  sg13_lv_pmos  w=5u    l=0.13u  ng=2         $ rst of two cells, the retime flop and 10 fF wire
xbuf_n  q     qb    vss   vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2         $ rst of two cells, the retime flop and 10 fF wire

* estimated wire load
cw_dl1   dl1   vss  2f
cw_dl2   dl2   vss  2f
cw_dl3   dl3   vss  2f
cw_dl4   dl4   vss  2f
cw_dl5   dl5   vss  2f
cw_dl6   dl6   vss  2f
cw_dl7   dl7   vss  2f
cw_ck    ck    vss  2f
cw_dr    dr    vss  2f
cw_drb   drb   vss  2f
cw_ds    ds    vss  2f
cw_mid1  mid1  vss  2f
cw_x     x     vss  2f
cw_y     y     vss  2f
cw_mid2  mid2  vss  2f
cw_qb    qb    vss  2f
cw_mid3  mid3  vss  2f
.ends
