* ==============================================================================
* search_counter.sp  fo2 edge counter for the band search
* ==============================================================================

* The counting stages are static master-slave flops because the upper bits
* stand still for up to 0.5 us inside a window and the count is read 20 ns
* after it. A TSPC node would float for that long at 125 C. The enable path
* uses TSPC latches on fo2 itself, which hold for half an fo2 period only.

* ------------------------------------------------------------------------------
* flop, rising edge, q cleared while clear is high
* ------------------------------------------------------------------------------
.subckt search_counter_flop d clk clear clear_b q qb vdd vss params: scale=1

* local clock
xck1_p    ck_b   clk     vdd    vdd  sg13_lv_pmos  w={1u*scale}    l=0.13u  $ four gates of 0.3 to 0.5 um
xck1_n    ck_b   clk     vss    vss  sg13_lv_nmos  w={0.5u*scale}  l=0.13u  $ four gates of 0.3 to 0.5 um
xck2_p    ck     ck_b    vdd    vdd  sg13_lv_pmos  w={1u*scale}    l=0.13u  $ as xck1
xck2_n    ck     ck_b    vss    vss  sg13_lv_nmos  w={0.5u*scale}  l=0.13u  $ as xck1

* master, transparent while ck is low
xm_tg_n   a      ck_b    d      vss  sg13_lv_nmos  w={0.5u*scale}  l=0.13u  $ minimum pair, one latch node
xm_tg_p   a      ck      d      vdd  sg13_lv_pmos  w={0.5u*scale}  l=0.13u  $ minimum pair, one latch node
xm_nd_p1  a_b    a       vdd    vdd  sg13_lv_pmos  w={0.5u*scale}  l=0.13u  $ drives one transfer gate
xm_nd_p2  a_b    clear_b vdd    vdd  sg13_lv_pmos  w={0.5u*scale}  l=0.13u  $ drives one transfer gate
xm_nd_n1  a_b    a       m_mid  vss  sg13_lv_nmos  w={0.8u*scale}  l=0.13u  $ stacked pair
xm_nd_n2  m_mid  clear_b vss    vss  sg13_lv_nmos  w={0.8u*scale}  l=0.13u  $ stacked pair

* master keeper, a clocked inverter on while ck is high
xm_kp_p1  m_kp   a_b     vdd    vdd  sg13_lv_pmos  w={0.3u*scale}  l=0.13u  $ holds only, off while transparent
xm_kp_p2  a      ck_b    m_kp   vdd  sg13_lv_pmos  w={0.3u*scale}  l=0.13u  $ holds only, off while transparent
xm_kp_n2  a      ck      m_kn   vss  sg13_lv_nmos  w={0.3u*scale}  l=0.13u  $ holds only, off while transparent
xm_kp_n1  m_kn   a_b     vss    vss  sg13_lv_nmos  w={0.3u*scale}  l=0.13u  $ holds only, off while transparent

* slave, transparent while ck is high
xs_tg_n   b      ck      a_b    vss  sg13_lv_nmos  w={0.5u*scale}  l=0.13u  $ minimum pair, one latch node
xs_tg_p   b      ck_b    a_b    vdd  sg13_lv_pmos  w={0.5u*scale}  l=0.13u  $ minimum pair, one latch node
xs_nr_p1  s_mid  clear   vdd    vdd  sg13_lv_pmos  w={1.5u*scale}  l=0.13u  $ stacked pair, 3x the nmos
xs_nr_p2  q      b       s_mid  vdd  sg13_lv_pmos  w={1.5u*scale}  l=0.13u  $ stacked pair, 3x the nmos
xs_nr_n1  q      b       vss    vss  sg13_lv_nmos  w={0.5u*scale}  l=0.13u  $ drives the qb inverter
xs_nr_n2  q      clear   vss    vss  sg13_lv_nmos  w={0.5u*scale}  l=0.13u  $ drives the qb inverter
xs_inv_p  qb     q       vdd    vdd  sg13_lv_pmos  w={1.5u*scale}  l=0.13u  $ own d, keeper, next clock and output
xs_inv_n  qb     q       vss    vss  sg13_lv_nmos  w={0.75u*scale} l=0.13u  $ own d, keeper, next clock and output

* slave keeper, qb fed back while ck is low
xs_kp_n   b      ck_b    qb     vss  sg13_lv_nmos  w={0.3u*scale}  l=0.13u  $ holds only, off while transparent
xs_kp_p   b      ck      qb     vdd  sg13_lv_pmos  w={0.3u*scale}  l=0.13u  $ holds only, off while transparent

* estimated wire load
cw_ck_b   ck_b   vss  2f
cw_ck     ck     vss  2f
cw_a      a      vss  2f
cw_a_b    a_b    vss  2f
cw_m_mid  m_mid  vss  2f
cw_m_kp   m_kp   vss  2f
cw_m_kn   m_kn   vss  2f
cw_b      b      vss  2f
cw_s_mid  s_mid  vss  2f
.ends

* ------------------------------------------------------------------------------
* counter
* ------------------------------------------------------------------------------
.subckt search_counter fo2 enable clear count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 vdd vss

* clear buffer
xclr1_p   clear_b  clear    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u        $ eleven NAND inputs and xclr2
xclr1_n   clear_b  clear    vss   vss  sg13_lv_nmos  w=1u    l=0.13u        $ eleven NAND inputs and xclr2
xclr2_p   clear_i  clear_b  vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ eleven NOR inputs, 24 um of gate
xclr2_n   clear_i  clear_b  vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ eleven NOR inputs, 24 um of gate

* enable resampled on the rising fo2 edge
* TSPC latches clocked by fo2 alone, so that no node of the enable path
* toggles while enable stands still (Yuan and Svensson, "High-speed CMOS
* circuit technique"). sampled changes just after a rising edge and the gate
* latch takes it while fo2 is low, so a late sample has half a period to
* settle and the gate never changes while fo2 is high.
xen1_pc   mid1       fo2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  $ stacked pair, 2 fF and one gate pair
xen1_pd   enable_b   enable     mid1   vdd  sg13_lv_pmos  w=1u    l=0.13u  $ stacked pair, 2 fF and one gate pair
xen1_nd   enable_b   enable     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ 2 fF and one gate pair
xen2_pc   mid2       fo2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  $ as xen1
xen2_pd   held       enable_b   mid2   vdd  sg13_lv_pmos  w=1u    l=0.13u  $ as xen1
xen2_nd   held       enable_b   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ as xen1
xen3_pd   sampled_b  held       vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  $ 2 fF and one gate pair
xen3_nd   sampled_b  held       mid3   vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ stacked pair, 2 fF and one gate pair
xen3_nc   mid3       fo2        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ stacked pair, 2 fF and one gate pair
xen4_pd   sampled    sampled_b  vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  $ as xen3
xen4_nd   sampled    sampled_b  mid4   vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ as xen3
xen4_nc   mid4       fo2        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ as xen3

* clock gate latch, transparent while fo2 is low
xgt1_pc   mid5       fo2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  $ as xen1
xgt1_pd   window_b   sampled    mid5   vdd  sg13_lv_pmos  w=1u    l=0.13u  $ as xen1
xgt1_nd   window_b   sampled    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ as xen1
xgt2_pc   mid6       fo2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  $ as xen1
xgt2_pd   window     window_b   mid6   vdd  sg13_lv_pmos  w=1u    l=0.13u  $ as xen1
xgt2_nd   window     window_b   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  $ as xen1

* The gate reaches the NAND two inverters after the latch, so that it rises
* only once fo2 has fallen through the NMOS threshold.
xgd1_p    gate_b     window     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  $ delay, one gate pair
xgd1_n    gate_b     window     vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ delay, one gate pair
xgd2_p    gate       gate_b     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  $ delay, one NAND input
xgd2_n    gate       gate_b     vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ delay, one NAND input

* gated clock of the first stage
xck_pf    clock_b    fo2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  $ 2 fF and one inverter
xck_pg    clock_b    gate       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  $ 2 fF and one inverter
xck_ng    clock_b    gate       mid7   vss  sg13_lv_nmos  w=1u    l=0.13u  $ stacked pair, 2 fF and one inverter
xck_nf    mid7       fo2        vss    vss  sg13_lv_nmos  w=1u    l=0.13u  $ stacked pair, 2 fF and one inverter
xck_p     clock      clock_b    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  $ doubled first stage clock input
xck_n     clock      clock_b    vss    vss  sg13_lv_nmos  w=1u    l=0.13u  $ doubled first stage clock input

* ripple stages, each clocked by the falling q of the one below
* The first stage is doubled for margin at 1.2 GHz at slow.
xbit0   qb0  clock   clear_i  clear_b  q0  qb0  vdd  vss  search_counter_flop  scale=2
xbit1   qb1  qb0     clear_i  clear_b  q1  qb1  vdd  vss  search_counter_flop
xbit2   qb2  qb1     clear_i  clear_b  q2  qb2  vdd  vss  search_counter_flop
xbit3   qb3  qb2     clear_i  clear_b  q3  qb3  vdd  vss  search_counter_flop
xbit4   qb4  qb3     clear_i  clear_b  q4  qb4  vdd  vss  search_counter_flop
xbit5   qb5  qb4     clear_i  clear_b  q5  qb5  vdd  vss  search_counter_flop
xbit6   qb6  qb5     clear_i  clear_b  q6  qb6  vdd  vss  search_counter_flop
xbit7   qb7  qb6     clear_i  clear_b  q7  qb7  vdd  vss  search_counter_flop
xbit8   qb8  qb7     clear_i  clear_b  q8  qb8  vdd  vss  search_counter_flop
xbit9   qb9  qb8     clear_i  clear_b  q9  qb9  vdd  vss  search_counter_flop

* overflow, set by the wrap from 1023 to 0 and held until clear
xbit10  vdd  qb9     clear_i  clear_b  q10 qb10 vdd  vss  search_counter_flop

* outputs
xout0_p   count0   qb0   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ 10 fF wire and a gate input
xout0_n   count0   qb0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ 10 fF wire and a gate input
xout1_p   count1   qb1   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout1_n   count1   qb1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout2_p   count2   qb2   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout2_n   count2   qb2   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout3_p   count3   qb3   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout3_n   count3   qb3   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout4_p   count4   qb4   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout4_n   count4   qb4   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout5_p   count5   qb5   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout5_n   count5   qb5   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout6_p   count6   qb6   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout6_n   count6   qb6   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout7_p   count7   qb7   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout7_n   count7   qb7   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout8_p   count8   qb8   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout8_n   count8   qb8   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout9_p   count9   qb9   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout9_n   count9   qb9   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0
xout10_p  count10  qb10  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u          $ as xout0
xout10_n  count10  qb10  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u          $ as xout0

* estimated wire load
cw_clear_b   clear_b   vss  2f
cw_clear_i   clear_i   vss  2f
cw_mid1      mid1      vss  2f
cw_mid2      mid2      vss  2f
cw_mid3      mid3      vss  2f
cw_mid4      mid4      vss  2f
cw_mid5      mid5      vss  2f
cw_mid6      mid6      vss  2f
cw_mid7      mid7      vss  2f
cw_enable_b  enable_b  vss  2f
cw_held      held      vss  2f
cw_sampled_b sampled_b vss  2f
cw_sampled   sampled   vss  2f
cw_window_b  window_b  vss  2f
cw_window    window    vss  2f
cw_gate_b    gate_b    vss  2f
cw_gate      gate      vss  2f
cw_clock_b   clock_b   vss  2f
cw_clock     clock     vss  2f
cw_q0        q0        vss  2f
cw_q1        q1        vss  2f
cw_q2        q2        vss  2f
cw_q3        q3        vss  2f
cw_q4        q4        vss  2f
cw_q5        q5        vss  2f
cw_q6        q6        vss  2f
cw_q7        q7        vss  2f
cw_q8        q8        vss  2f
cw_q9        q9        vss  2f
cw_q10       q10       vss  2f
cw_qb0       qb0       vss  2f
cw_qb1       qb1       vss  2f
cw_qb2       qb2       vss  2f
cw_qb3       qb3       vss  2f
cw_qb4       qb4       vss  2f
cw_qb5       qb5       vss  2f
cw_qb6       qb6       vss  2f
cw_qb7       qb7       vss  2f
cw_qb8       qb8       vss  2f
cw_qb9       qb9       vss  2f
cw_qb10      qb10      vss  2f
.ends
