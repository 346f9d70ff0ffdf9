* ==============================================================================
* div23_tspc.sp  TSPC 2/3 divider cell with start-state reset
* ==============================================================================

* The latches follow the CML cell: latch 1 and 3 are transparent while fi is
* high, latch 2 and 4 while it is low. fo is taken from latch 1, half an fi
* period ahead of latch 2. With cell 2 on the inverted clock this lets the
* mod3 return through cml2cmos and this cell take 1 to 2.5 periods of the
* divider input.

* rst holds the start state: q4 high and every other latch low. In cell 3
* this is the state that follows the fi edge on which mod2 is taken into
* fdiv, so the cell counts a whole division cycle from the last fi edge
* before release. rst parks latches 1 to 3 low whether or not fi runs,
* because cell 4 loses its clock once cell 3 is held. Latch 4 is set instead
* and drops q4 in the first low phase of fi after release, so a release
* anywhere between two rising edges of fi gives the same count. Cell 4 (p
* low, fo3 held low) drops q4 at once. The data inputs of the parked latches
* are low while rst is high, so their forcing devices never fight a
* conducting stack.

* The latch outputs float for half a period, so fo and mo leave through
* inverter pairs: mod3 and mod4 drive the gating switches of the CML cells,
* whose drain edges would kick a floating node.

* Latch 3 and the mo and mq buffers are sized for speed. In cell 3 the rising
* edge of mq and its inverse in cell 2 must reach cell 2's latch 3 before its
* window opens, 2.55 input periods after the cell 2 edge. mq is a second copy
* of mo for cell 2's mi alone, because with the 80 fF of gating switches on
* mo the return came 75 ps late at slow and 4.8 GHz with the extracted cells.

* ------------------------------------------------------------------------------
* latch transparent while clk is high, q forced low by rst
* ------------------------------------------------------------------------------
* drive widens the clocked pull-down and the output pull-up.
.subckt div23_tspc_high d clk rst rst_b q vdd vss params: drive=1

* first stage
xup1    x     d      vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2         $ 2x the nmos for equal edges
xclk1   x     clk    mid1  vss  sg13_lv_nmos  w={1.2u*drive}  l=0.13u        $ stacked pair, fanout 2
xdown1  mid1  d      vss   vss  sg13_lv_nmos  w={1.2u*drive}  l=0.13u        $ stacked pair, fanout 2
xpark1  x     rst_b  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               $ parks x high, d is low meanwhile

* second stage
xup2    q     x      vdd   vdd  sg13_lv_pmos  w={3u*drive}    l=0.13u  ng=2  $ buffer and gate inputs, about 12 fF
xclk2   q     clk    mid2  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2         $ stacked pair, about 12 fF
xdown2  mid2  x      vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2         $ stacked pair, about 12 fF
xpark2  q     rst    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ parks q low while clk is low

* estimated wire load
cw_x     x     vss  2f
cw_mid1  mid1  vss  2f
cw_mid2  mid2  vss  2f
.ends

* ------------------------------------------------------------------------------
* latch transparent while clk is low, q forced low by rst
* ------------------------------------------------------------------------------
.subckt div23_tspc_low d clk rst_b q vdd vss

* first stage
xup1    mid1  d      vdd   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2         $ stacked pair, fanout 2
xclk1   x     clk    mid1  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2         $ stacked pair, fanout 2
xdown1  x     d      vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ half the stacked pmos
xpark1  x     rst_b  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u               $ parks x high, q then falls

* second stage
xup2    mid2  x      vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ stacked pair, about 12 fF
xclk2   q     clk    mid2  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ stacked pair, about 12 fF
xdown2  q     x      vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u               $ about 12 fF

* estimated wire load
cw_x     x     vss  2f
cw_mid1  mid1  vss  2f
cw_mid2  mid2  vss  2f
.ends

* ------------------------------------------------------------------------------
* latch transparent while clk is low, q set by rst
* ------------------------------------------------------------------------------
* rst pulls x low as a high d would, and opens the pull-up stack so that it
* never fights a low d. q then stays high. After rst falls, x rises only while
* clk is low, so q falls at the next falling edge of clk, or at once when clk
* is already low. A release in the high phase of clk therefore waits for the
* low phase, and the latch never lets go of q earlier than a plain one would.
.subckt div23_tspc_set d clk rst q vdd vss

* first stage
xup1    mid0  rst    vdd   vdd  sg13_lv_pmos  w=3.6u  l=0.13u  ng=2         $ three in series, fanout 2
xup2    mid1  d      mid0  vdd  sg13_lv_pmos  w=3.6u  l=0.13u  ng=2         $ three in series, fanout 2
xclk1   x     clk    mid1  vdd  sg13_lv_pmos  w=3.6u  l=0.13u  ng=2         $ three in series, fanout 2
xdown1  x     d      vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ a third of the stacked pmos
xset1   x     rst    vss   vss  sg13_lv_nmos  w=1u    l=0.13u               $ as a high d

* second stage
xup3    mid2  x      vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ stacked pair, about 12 fF
xclk2   q     clk    mid2  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2         $ stacked pair, about 12 fF
xdown2  q     x      vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u               $ about 12 fF

* estimated wire load
cw_x     x     vss  2f
cw_mid0  mid0  vss  2f
cw_mid1  mid1  vss  2f
cw_mid2  mid2  vss  2f
.ends

* ------------------------------------------------------------------------------
* cell
* ------------------------------------------------------------------------------
.subckt div23_tspc fi fo mi mo mq p rst vdd vss

* reset inverse
xrst_p  rst_b  rst  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u                 $ drives three park gates
xrst_n  rst_b  rst  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u                 $ drives three park gates

* latch 1 input, NOR of q2, q4 and rst
xnor_a  nor1   q2     vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u               $ three in series, 3x the nmos
xnor_b  nor2   q4     nor1  vdd  sg13_lv_pmos  w=1.5u  l=0.13u               $ three in series, 3x the nmos
xnor_c  d1     rst    nor2  vdd  sg13_lv_pmos  w=1.5u  l=0.13u               $ three in series, 3x the nmos
xnor_d  d1     q2     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ minimum drive, one latch gate pair
xnor_e  d1     q4     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ minimum drive, one latch gate pair
xnor_f  d1     rst    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ minimum drive, one latch gate pair

* latch 3 input, mi AND q2
xand3_a  d3_b  mi    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               $ NAND pull-up
xand3_b  d3_b  q2    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               $ NAND pull-up
xand3_c  d3_b  mi    stack3 vss  sg13_lv_nmos  w=0.6u  l=0.13u               $ stacked pair
xand3_d  stack3 q2   vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u               $ stacked pair
xand3_e  d3    d3_b  vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u               $ inverter
xand3_f  d3    d3_b  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ inverter

* latch 4 input, q3 AND p
xand4_a  d4_b  q3    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               $ NAND pull-up
xand4_b  d4_b  p     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u               $ NAND pull-up
xand4_c  d4_b  q3    stack4 vss  sg13_lv_nmos  w=0.6u  l=0.13u               $ stacked pair
xand4_d  stack4 p    vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u               $ stacked pair
xand4_e  d4    d4_b  vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u               $ inverter
xand4_f  d4    d4_b  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u               $ inverter

* latches
xlatch1  d1  fi  rst  rst_b  q1  vdd  vss  div23_tspc_high
xlatch2  q1  fi  rst_b  q2  vdd  vss  div23_tspc_low
xlatch3  d3  fi  rst  rst_b  q3  vdd  vss  div23_tspc_high  drive=3     $ drives both mo pairs, 2.2 left the return late
xlatch4  d4  fi  rst    q4  vdd  vss  div23_tspc_set

* output buffers
xfo1_p  fo_b  q1    vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u                 $ taper 3 from the latch
xfo1_n  fo_b  q1    vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u                 $ taper 3 from the latch
xfo2_p  fo    fo_b  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2           $ 16 clock gates and 10 fF wire
xfo2_n  fo    fo_b  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2           $ 16 clock gates and 10 fF wire
xmo1_p  mo_b  q3    vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2           $ taper 5, half the load on q3 for mq
xmo1_n  mo_b  q3    vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u                 $ taper 5, half the load on q3 for mq
xmo2_p  mo    mo_b  vdd  vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=8           $ 80 fF of gating switches and wire
xmo2_n  mo    mo_b  vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4           $ 80 fF of gating switches and wire
xmq1_p  mq_b  q3    vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2           $ taper 3 to the output stage
xmq1_n  mq_b  q3    vss  vss  sg13_lv_nmos  w=2u    l=0.13u                 $ taper 3 to the output stage
xmq2_p  mq    mq_b  vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4           $ cell 2's mi inverter and its wire alone
xmq2_n  mq    mq_b  vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2           $ cell 2's mi inverter and its wire alone

* estimated wire load
cw_rst_b   rst_b   vss  2f
cw_nor1    nor1    vss  2f
cw_nor2    nor2    vss  2f
cw_d1      d1      vss  2f
cw_q1      q1      vss  2f
cw_q2      q2      vss  2f
cw_q3      q3      vss  2f
cw_fo_b    fo_b    vss  2f
cw_mo_b    mo_b    vss  2f
cw_mq_b    mq_b    vss  2f
cw_d3_b    d3_b    vss  2f
cw_stack3  stack3  vss  2f
cw_d3      d3      vss  2f
cw_d4_b    d4_b    vss  2f
cw_stack4  stack4  vss  2f
cw_d4      d4      vss  2f
cw_q4      q4      vss  2f
.ends
