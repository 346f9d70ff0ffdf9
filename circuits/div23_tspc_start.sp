* ==============================================================================
* div23_tspc_start.sp  divider start flop, align taken on delayed fo2
* ==============================================================================

* The clock delay sets where the release falls within one fi period. Every
* gate from the reference edge through the release flop, this flop and the
* retime flop adds to the first divider edge, and the delay takes back about
* 0.17 ns of it at typical. At ratio 21 the first edge comes one input period
* earlier than at 20, because cell 1 swallows only after mod2 has been high
* and the start state has mod2 low. The delay places both ratios between the
* reference edge and 1.5 ns after it at every corner.
.subckt div23_tspc_start d fi q vdd vss

* clock delay
* Four equal inverters rather than fewer slow ones, because fo2 is high for
* only 0.25 ns at slow and a slow stage swallows the pulse.
xdl1_p  dl1   fi    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ about 42 ps a stage at typical
xdl1_n  dl1   fi    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ about 42 ps a stage at typical
xdl2_p  dl2   dl1   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xdl2_n  dl2   dl1   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
xdl3_p  dl3   dl2   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xdl3_n  dl3   dl2   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
xdl4_p  ck    dl3   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u               $ four clocked gates, 8 um
xdl4_n  ck    dl3   vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ four clocked gates, 8 um

* input stage, transparent while ck is low
xup1    mid1  d     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u               $ stacked pair, short setup at slow
xclk1   x     ck    mid1  vdd  sg13_lv_pmos  w=2u    l=0.13u               $ stacked pair, short setup at slow
xdown1  x     d     vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ half the stacked pmos

* precharge stage
xpre2   y     ck    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ precharge within half a period
xeval2  y     x     mid2  vss  sg13_lv_nmos  w=2u    l=0.13u               $ stacked pair, clock to release is the budget
xclk2   mid2  ck    vss   vss  sg13_lv_nmos  w=2u    l=0.13u               $ stacked pair, clock to release is the budget

* output stage, qb holds d inverted while ck is low
xup3    qb    y     vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ drives the output inverter
xclk3   qb    ck    mid3  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair
xdown3  mid3  y     vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair

* output inverter
xbuf_p  q     qb    vdd   vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=4         $ rst of two cells, the retime flop and 10 fF wire
xbuf_n  q     qb    vss   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=2         $ rst of two cells, the retime flop and 10 fF wire

* estimated wire load
cw_dl1   dl1   vss  2f
cw_dl2   dl2   vss  2f
cw_dl3   dl3   vss  2f
cw_ck    ck    vss  2f
cw_mid1  mid1  vss  2f
cw_x     x     vss  2f
cw_y     y     vss  2f
cw_mid2  mid2  vss  2f
cw_qb    qb    vss  2f
cw_mid3  mid3  vss  2f
.ends
