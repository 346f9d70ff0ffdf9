* ==============================================================================
* retime_tspc.sp  TSPC retime flop for the divider output
* ==============================================================================

* mod2 is high across exactly one rising edge of fo2, about half an input
* period after it rises, so the flop takes that edge: the master is
* transparent while clk is low and the slave while it is high. Two inverters
* delay the local clock by about 50 ps to split the margin. rst parks both
* latches, so fdiv stays low while align is high.

.subckt retime_tspc d clk rst q vdd vss

* reset inverse
xrst_p  rst_b  rst  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u                 $ drives one park gate
xrst_n  rst_b  rst  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u                 $ drives one park gate

* local clock
xck1_p  ck_b  clk   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u                 $ minimum load on fo2
xck1_n  ck_b  clk   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u                 $ minimum load on fo2
xck2_p  ck    ck_b  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2           $ six clocked gates
xck2_n  ck    ck_b  vss  vss  sg13_lv_nmos  w=1u    l=0.13u                 $ six clocked gates

* master, transparent while ck is low
* rst opens the head of the pull-up stack, which keeps the reset gate out of
* the data path, and the park device holds mx low meanwhile.
xm_rst1   mtop   rst    vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2     $ three in series, fanout 2
xm_up1    mmid1  d      mtop   vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2     $ three in series, fanout 2
xm_clk1   mx     ck     mmid1  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2     $ three in series, fanout 2
xm_down1  mx     d      vss    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2     $ short setup, mod2 comes 0.17 ns ahead of fo2 at slow
xm_park1  mx     rst    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u           $ parks mx low, master high
xm_up2    mmid2  mx     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2     $ stacked pair
xm_clk2   master ck     mmid2  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2     $ stacked pair
xm_down2  master mx     vss    vss  sg13_lv_nmos  w=1u    l=0.13u           $ one latch input
xm_park2  master rst    vss    vss  sg13_lv_nmos  w=1u    l=0.13u           $ parks master low, so the slave stack stays off

* slave, transparent while ck is high, q forced low by rst
xs_up1    sx     master vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2     $ 2x the nmos for equal edges
xs_clk1   sx     ck     smid1  vss  sg13_lv_nmos  w=2u    l=0.13u           $ stacked pair, clock to fdiv is in the first edge
xs_down1  smid1  master vss    vss  sg13_lv_nmos  w=2u    l=0.13u           $ stacked pair, clock to fdiv is in the first edge
xs_park1  sx     rst_b  vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u           $ parks sx high
xs_up2    slave  sx     vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2     $ rising slave is the fdiv edge
xs_clk2   slave  ck     smid2  vss  sg13_lv_nmos  w=1.2u  l=0.13u           $ stacked pair
xs_down2  smid2  sx     vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u           $ stacked pair
xs_park2  slave  rst    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u           $ parks slave low

* output buffer
xbuf1_p  slave_b  slave    vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2    $ taper 2.5 to the output inverter
xbuf1_n  slave_b  slave    vss  vss  sg13_lv_nmos  w=1u    l=0.13u          $ taper 2.5 to the output inverter
xbuf2_p  q        slave_b  vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  ng=2    $ 10 fF wire and the PFD input
xbuf2_n  q        slave_b  vss  vss  sg13_lv_nmos  w=2.5u  l=0.13u          $ 10 fF wire and the PFD input

* estimated wire load
cw_rst_b    rst_b    vss  2f
cw_ck_b     ck_b     vss  2f
cw_ck       ck       vss  2f
cw_mtop     mtop     vss  2f
cw_mx       mx       vss  2f
cw_mmid1    mmid1    vss  2f
cw_mmid2    mmid2    vss  2f
cw_master   master   vss  2f
cw_smid1    smid1    vss  2f
cw_sx       sx       vss  2f
cw_smid2    smid2    vss  2f
cw_slave    slave    vss  2f
cw_slave_b  slave_b  vss  2f
.ends
