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

* The flop is a static master-slave pair. A release next to the capture edge
* leaves the master half-way, and its clocked feedback settles it before the
* slave passes it on. A dynamic TSPC stage held start near 0.55 V for half an
* fo2 period instead, and cells 3 and 4 then gave a stray fdiv edge. Within a
* few ps of the capture edge the falling q still comes up to 0.24 ns late at
* slow, but with a full edge, and the cells then start from the next fo2 edge
* (release deck, ratio 20, schematic).
.subckt div23_tspc_start d fi q vdd vss

* clock delay
* Six equal inverters and two clock drivers rather than fewer slow stages,
* because fo2 is high for only 0.25 ns at slow and a slow stage swallows the
* pulse. Ten stages put the falling q 0.82 ns after the fo2 edge at slow, past
* its low phase, and the first edge came one fo2 period late (release deck,
* ratio 21, schematic).
xdl1_p  dl1   fi    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u              $ about 30 ps a stage at fast
xdl1_n  dl1   fi    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u              $ about 30 ps a stage at fast
xdl2_p  dl2   dl1   vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u              $ equal stages
xdl2_n  dl2   dl1   vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u              $ equal stages
xdl3_p  dl3   dl2   vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u              $ equal stages
xdl3_n  dl3   dl2   vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u              $ equal stages
xdl4_p  dl4   dl3   vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u              $ equal stages
xdl4_n  dl4   dl3   vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u              $ equal stages
xdl5_p  dl5   dl4   vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u              $ equal stages
xdl5_n  dl5   dl4   vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u              $ equal stages
xdl6_p  dl6   dl5   vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u              $ equal stages
xdl6_n  dl6   dl5   vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u              $ equal stages
xdl7_p  ckb   dl6   vdd   vdd  sg13_lv_pmos  w=1.5u   l=0.13u              $ clock driver and four clocked gates, 8 um
xdl7_n  ckb   dl6   vss   vss  sg13_lv_nmos  w=0.75u  l=0.13u              $ clock driver and four clocked gates, 8 um
xdl8_p  ck    ckb   vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u              $ four clocked gates, 5.5 um
xdl8_n  ck    ckb   vss   vss  sg13_lv_nmos  w=1u     l=0.13u              $ four clocked gates, 5.5 um

* data delay
xrd     d     dr    vss        rppd          w=0.5u   l=3.95u b=0          $ places the span
xcd_n   vss   dr    vss   vss  sg13_lv_nmos  w=2u     l=2u                 $ gate load of the data delay
xcd_p   vdd   dr    vdd   vdd  sg13_lv_pmos  w=2u     l=2u                 $ gate load of the data delay

* squaring
* The RC edge is squared before the flop, so that the master sees a clean edge
* and its decision stays next to the capture edge at every corner.
xsq1_p  drb   dr    vdd   vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=2        $ trips high, takes a falling dr early
xsq1_n  drb   dr    vss   vss  sg13_lv_nmos  w=1u     l=0.13u              $ trips high, takes a falling dr early
xsq2_p  ds    drb   vdd   vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2        $ master input and 2 fF wire
xsq2_n  ds    drb   vss   vss  sg13_lv_nmos  w=2u     l=0.13u              $ master input and 2 fF wire

* master, transparent while ck is low
* ckb comes one stage ahead of ck, so the feedback pull-up turns on before
* the input pull-up turns off and a rising m is never left floating. The
* falling align is taken by the input pull-up, which is wide because the setup
* is part of the span.
xm_up1    mu1   ds    vdd   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=2    $ stacked pair, short setup at slow
xm_ck1    m     ck    mu1   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=2    $ stacked pair, short setup at slow
xm_ckb1   m     ckb   md1   vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ rising align is not timed
xm_down1  md1   ds    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ rising align is not timed
xm_inv_p  mb    m     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u          $ loop gain, trip point near mid-rail
xm_inv_n  mb    m     vss   vss  sg13_lv_nmos  w=2u     l=0.13u          $ loop gain, trip point near mid-rail
xm_up2    mu2   mb    vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u          $ feedback, stacked pair
xm_ckb2   m     ckb   mu2   vdd  sg13_lv_pmos  w=2u     l=0.13u          $ feedback, stacked pair
xm_ck2    m     ck    md2   vss  sg13_lv_nmos  w=1.5u   l=0.13u          $ feedback, stacked pair
xm_down2  md2   mb    vss   vss  sg13_lv_nmos  w=1.5u   l=0.13u          $ feedback, stacked pair

* slave, transparent while ck is high
xs_up1    su1   mb    vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u          $ rising sn is the release, light load on mb
xs_ckb1   sn    ckb   su1   vdd  sg13_lv_pmos  w=2u     l=0.13u          $ rising sn is the release, light load on mb
xs_ck1    sn    ck    sd1   vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ falling sn is not timed
xs_down1  sd1   mb    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ falling sn is not timed
xs_inv_p  s     sn    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u          $ output buffer and feedback
xs_inv_n  s     sn    vss   vss  sg13_lv_nmos  w=1u     l=0.13u          $ output buffer and feedback
xs_up2    su2   s     vdd   vdd  sg13_lv_pmos  w=0.5u   l=0.13u          $ holds sn while ck is low
xs_ck2    sn    ck    su2   vdd  sg13_lv_pmos  w=0.5u   l=0.13u          $ holds sn while ck is low
xs_ckb2   sn    ckb   sd2   vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ holds sn while ck is low
xs_down2  sd2   s     vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ holds sn while ck is low

* output buffer
* The falling q releases the cells and is the one that counts, so the stages
* are skewed for it.
xb1_p   qb    s     vdd   vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2        $ rising qb, output inverter of 11 um
xb1_n   qb    s     vss   vss  sg13_lv_nmos  w=1u     l=0.13u              $ output inverter of 11 um
xbuf_p  q     qb    vdd   vdd  sg13_lv_pmos  w=5u     l=0.13u  ng=2        $ rst of two cells, the retime flop and 10 fF wire
xbuf_n  q     qb    vss   vss  sg13_lv_nmos  w=6u     l=0.13u  ng=2        $ rst of two cells, the retime flop and 10 fF wire

* estimated wire load
cw_dl1   dl1   vss  2f
cw_dl2   dl2   vss  2f
cw_dl3   dl3   vss  2f
cw_dl4   dl4   vss  2f
cw_dl5   dl5   vss  2f
cw_dl6   dl6   vss  2f
cw_ckb   ckb   vss  2f
cw_ck    ck    vss  2f
cw_dr    dr    vss  2f
cw_drb   drb   vss  2f
cw_ds    ds    vss  2f
cw_mu1   mu1   vss  2f
cw_md1   md1   vss  2f
cw_m     m     vss  2f
cw_mb    mb    vss  2f
cw_mu2   mu2   vss  2f
cw_md2   md2   vss  2f
cw_su1   su1   vss  2f
cw_sd1   sd1   vss  2f
cw_sn    sn    vss  2f
cw_s     s     vss  2f
cw_su2   su2   vss  2f
cw_sd2   sd2   vss  2f
cw_qb    qb    vss  2f
.ends
