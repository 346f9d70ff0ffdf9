* ==============================================================================
* bias.sp  beta-multiplier bias with flat-voltage current references
* ==============================================================================

.subckt bias iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd vss

* ------------------------------------------------------------------------------
* beta multiplier, 10 uA
* ------------------------------------------------------------------------------
* Ra under the diode lifts the gate node to VGS plus a share of the PTAT drop,
* which flattens it over temperature. The loop resistance is Rs less Ra.
xmp1      pg     pg     vdd    vdd  sg13_lv_pmos  w=10u    l=1u     ng=2  $ long L for ratio
xmp2      ng     pg     vdd    vdd  sg13_lv_pmos  w=10u    l=1u     ng=2
xmn1      ng     ng     na     vss  sg13_lv_nmos  w=5u     l=1u     ng=1  $ weak inversion
xmn2      pg     ng     ns     vss  sg13_lv_nmos  w=5u     l=1u     ng=1  m=8  $ ratio 8
xra       na     vss    vss         rppd          w=0.5u   l=8u     b=0   $ temperature weight from bias_temp.py
xrs       ns     vss    vss         rppd          w=0.5u   l=28u    b=0   $ sets 10 uA with Ra

* start-up
xsu_p     su     vss    vdd    vdd  sg13_lv_pmos  w=0.2u   l=20u    ng=1  $ weak pull-up, under 0.5 uA
xsu_n     su     ng     vss    vss  sg13_lv_nmos  w=2u     l=0.5u   ng=1  $ holds su low at the 0.39 V gate node when cold
xsu_kick  pg     su     vss    vss  sg13_lv_nmos  w=0.5u   l=0.5u   ng=1  $ tens of uA when the core is off

* ------------------------------------------------------------------------------
* bias for the amplifier and the cascodes
* ------------------------------------------------------------------------------
xmpb      nb     pg     vdd    vdd  sg13_lv_pmos  w=10u    l=1u     ng=2  $ 10 uA copy
xmnb      nb     nb     vss    vss  sg13_lv_nmos  w=5u     l=1u     ng=1  $ as xmn1
xmnc      pc     nb     vss    vss  sg13_lv_nmos  w=5u     l=1u     ng=1  $ 10 uA for the cascode bias
xmpc      pc     pc     vdd    vdd  sg13_lv_pmos  w=1u     l=1u     ng=1  $ VSG 0.2 V above the cascodes'

* ------------------------------------------------------------------------------
* flat reference, V(ng) over R2
* ------------------------------------------------------------------------------
xat       at     pg     vdd    vdd  sg13_lv_pmos  w=2u     l=1u     ng=1  $ 2 uA tail
xa1       a1     rt     at     vdd  sg13_lv_pmos  w=4u     l=1u     ng=1  $ p pair, the inputs sit near 0.4 V
xa2       pf     ng     at     vdd  sg13_lv_pmos  w=4u     l=1u     ng=1
xal1      a1     a1     vss    vss  sg13_lv_nmos  w=1u     l=1u     ng=1  $ long L for gain
xal2      pf     a1     vss    vss  sg13_lv_nmos  w=1u     l=1u     ng=1
xcc       pf     vdd           cap_cmim  w=40u  l=40u                       $ 2.4 pF, dominant pole
xmf       fs     pf     vdd    vdd  sg13_lv_pmos  w=10u    l=2u     ng=2  $ 25 uA, strong inversion keeps pf low for the p pair
xmfc      rt     pc     fs     vdd  sg13_lv_pmos  w=25u    l=0.5u   ng=5  $ same stack as the outputs
xr2       rt     vss    vss         rppd          w=1u     l=61u    b=0   $ 15.9 kohm, same width as R1

* ------------------------------------------------------------------------------
* low-overdrive copy of the flat current
* ------------------------------------------------------------------------------
* The buffer, CML and converter pins take the flat current, so that their
* swing I*R on rppd loads holds over temperature. The beta multiplier's own
* current falls to about 32 uA at ss and -40 C, where the CML latches stand
* in their balanced state. Outputs on pf, a strong-inversion gate, run out
* of headroom under the CML pins at 0.9 V, so pw repeats the current on a
* diode at the beta multiplier's current density.
xfc_s     fcs    pf     vdd    vdd  sg13_lv_pmos  w=2.5u   l=2u     ng=1  $ half a finger of xmf, light on pf for start-up
xfc_c     fn     pc     fcs    vdd  sg13_lv_pmos  w=6.25u  l=0.5u   ng=1  $ same stack as the flat branch
xfn_d     fn     fn     vss    vss  sg13_lv_nmos  w=5u     l=2u     ng=1  $ long L, the mirror output sits 0.5 V higher
xfn_m     pw     fn     vss    vss  sg13_lv_nmos  w=5u     l=2u     ng=1  m=2  $ about 14 uA at tt
xpw_d     pw     pw     vdd    vdd  sg13_lv_pmos  w=11u    l=1u     ng=2  $ buffer and converter 66 uA at tt, 61 uA at slow

* ------------------------------------------------------------------------------
* outputs
* ------------------------------------------------------------------------------
* at tt, pump and core 50 uA, cell 1 59 uA, the others 64 to 66 uA
xcp_s     cps    pf     vdd    vdd  sg13_lv_pmos  w=10u    l=2u     ng=2  m=2  $ twice the flat branch
xcp_c     iref_cp pc    cps    vdd  sg13_lv_pmos  w=25u    l=0.5u   ng=5  m=2  $ cascode, output up to 0.85 V
xvco_s    vcos   pf     vdd    vdd  sg13_lv_pmos  w=10u    l=2u     ng=2  m=2
xvco_c    ibias_vco pc  vcos   vdd  sg13_lv_pmos  w=25u    l=0.5u   ng=5  m=2
xbuf_s    bufs   pw     vdd    vdd  sg13_lv_pmos  w=10u    l=1u     ng=2  m=5  $ 4.5 times xpw_d
xbuf_c    ibias_buf pc  bufs   vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2  m=5  $ cascode, output up to 0.85 V
xcml1_s   cml1s  pw     vdd    vdd  sg13_lv_pmos  w=9u     l=1u     ng=2  m=5  $ 0.9 of the buffer's, cell 1 slips at 4.8 GHz at slow above it
xcml1_c   ibias_cml1 pc cml1s  vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2  m=5
xcml2_s   cml2s  pw     vdd    vdd  sg13_lv_pmos  w=10u    l=1u     ng=2  m=5  $ as the buffer's, for cell 2's swing into cml2cmos
xcml2_c   ibias_cml2 pc cml2s  vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2  m=5
xc2c_s    c2cs   pw     vdd    vdd  sg13_lv_pmos  w=10u    l=1u     ng=2  m=5
xc2c_c    ibias_c2c pc  c2cs   vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2  m=5

* ------------------------------------------------------------------------------
* vmid, half the supply
* ------------------------------------------------------------------------------
xrm_top   vdd    vmid   vss         rppd          w=0.5u   l=115u   b=0   $ 60 kohm, 10 uA
xrm_bot   vmid   vss    vss         rppd          w=0.5u   l=115u   b=0

* ------------------------------------------------------------------------------
* estimated wire load
* ------------------------------------------------------------------------------
cw_pg     pg     vss  2f
cw_ng     ng     vss  2f
cw_na     na     vss  2f
cw_ns     ns     vss  2f
cw_su     su     vss  2f
cw_nb     nb     vss  2f
cw_pc     pc     vss  2f
cw_at     at     vss  2f
cw_a1     a1     vss  2f
cw_pf     pf     vss  2f
cw_fs     fs     vss  2f
cw_fcs    fcs    vss  2f
cw_fn     fn     vss  2f
cw_pw     pw     vss  2f
cw_rt     rt     vss  2f
cw_cps    cps    vss  2f
cw_vcos   vcos   vss  2f
cw_bufs   bufs   vss  2f
cw_cml1s  cml1s  vss  2f
cw_cml2s  cml2s  vss  2f
cw_c2cs   c2cs   vss  2f

.ends bias
