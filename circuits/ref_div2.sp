* ==============================================================================
* ref_div2.sp  TSPC toggle flop halving the reference
* ==============================================================================

.subckt ref_div2 ref clk100 vdd vss

* input stage, transparent while ref is low
xm1       n1     qb     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm2       x      ref    n1     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm3       x      qb     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* precharge stage
xm4       y      ref    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm5       y      x      n2     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm6       n2     ref    vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* output stage, qb feeds back so every rising edge toggles
xm7       qb     y      vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm8       qb     ref    n3     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm9       n3     y      vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* output buffer
xb1_p     q      qb     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xb1_n     q      qb     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xb2_p     clk100 q      vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ drives the controller clock tree input
xb2_n     clk100 q      vss    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* estimated wire load
cw_n1     n1     vss  2f
cw_x      x      vss  2f
cw_y      y      vss  2f
cw_n2     n2     vss  2f
cw_qb     qb     vss  2f
cw_n3     n3     vss  2f
cw_q      q      vss  2f

.ends ref_div2
