* ==============================================================================
* release_tspc.sp  reference-clocked release of hold and align
* ==============================================================================

* hold_in and align_in come from the clk100 domain and settle almost a whole
* reference period before the edge that takes them. The stage nodes are
* dynamic for half a reference period, which leaks a few millivolts at 125 C.

* ------------------------------------------------------------------------------
* TSPC flop on the rising edge of clk, q follows d
* ------------------------------------------------------------------------------
.subckt release_tspc_flop d clk q vdd vss

* input stage, transparent while clk is low
xup1    mid1  d     vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ stacked pair, one stage gate
xclk1   x     clk   mid1  vdd  sg13_lv_pmos  w=1u    l=0.13u               $ stacked pair, one stage gate
xdown1  x     d     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ half the stacked pmos

* precharge stage
xpre2   y     clk   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u               $ precharge within half a period
xeval2  y     x     mid2  vss  sg13_lv_nmos  w=2u    l=0.13u               $ stacked pair, the release delay counts
xclk2   mid2  clk   vss   vss  sg13_lv_nmos  w=2u    l=0.13u               $ stacked pair, the release delay counts

* output stage, qb holds d inverted while clk is low
xup3    qb    y     vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ drives the output inverter
xclk3   qb    clk   mid3  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair
xdown3  mid3  y     vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2         $ stacked pair

* output inverter
xbuf_p  q     qb    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2         $ 10 fF wire and up to 5 fF of gates
xbuf_n  q     qb    vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2         $ 10 fF wire and up to 5 fF of gates

* estimated wire load
cw_mid1  mid1  vss  2f
cw_x     x     vss  2f
cw_y     y     vss  2f
cw_mid2  mid2  vss  2f
cw_qb    qb    vss  2f
cw_mid3  mid3  vss  2f
.ends

* ------------------------------------------------------------------------------
* release
* ------------------------------------------------------------------------------
.subckt release_tspc ref hold_in align_in hold align vdd vss

* flops
* Both flops take ref without a clock buffer, because every picosecond of
* release delay adds to the loop's first phase error.
xhold   hold_in   ref  hold   vdd  vss  release_tspc_flop
xalign  align_in  ref  align  vdd  vss  release_tspc_flop
.ends
