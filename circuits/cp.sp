* ==============================================================================
* cp.sp  cascode current-steering charge pump with trim
* ==============================================================================

* ------------------------------------------------------------------------------
* rail-to-rail transconductor, output current b * gm * (inp - inn)
* ------------------------------------------------------------------------------
.subckt cp_amp inp inn outp nbias pbias vdd vss tn=1u tp=4u b=1 lm=0.5u wp=2u wn=1u

* n pair
xn_tail   nt     nbias  vss    vss  sg13_lv_nmos  w={tn}   l=4u     ng=1
xn_1      n1     inp    nt     vss  sg13_lv_nmos  w=4u     l=0.3u   ng=1  $ weak inversion
xn_2      n2     inn    nt     vss  sg13_lv_nmos  w=4u     l=0.3u   ng=1
xn_l1     n1     n1     vdd    vdd  sg13_lv_pmos  w={wp}   l={lm}   ng=1
xn_l2     n2     n2     vdd    vdd  sg13_lv_pmos  w={wp}   l={lm}   ng=1
xn_m1     outp   n1     vdd    vdd  sg13_lv_pmos  w={wp}   l={lm}   ng=1  m={b}
xn_m2     n3     n2     vdd    vdd  sg13_lv_pmos  w={wp}   l={lm}   ng=1
xn_d3     n3     n3     vss    vss  sg13_lv_nmos  w=1u     l={lm}   ng=1
xn_m3     outp   n3     vss    vss  sg13_lv_nmos  w=1u     l={lm}   ng=1  m={b}

* p pair
xp_tail   pt     pbias  vdd    vdd  sg13_lv_pmos  w={tp}   l=0.4u   ng=1
xp_1      p1     inp    pt     vdd  sg13_lv_pmos  w=8u     l=0.3u   ng=1  $ weak inversion
xp_2      p2     inn    pt     vdd  sg13_lv_pmos  w=8u     l=0.3u   ng=1
xp_l1     p1     p1     vss    vss  sg13_lv_nmos  w={wn}   l={lm}   ng=1
xp_l2     p2     p2     vss    vss  sg13_lv_nmos  w={wn}   l={lm}   ng=1
xp_m1     outp   p1     vss    vss  sg13_lv_nmos  w={wn}   l={lm}   ng=1  m={b}
xp_m2     p3     p2     vss    vss  sg13_lv_nmos  w={wn}   l={lm}   ng=1
xp_d3     p3     p3     vdd    vdd  sg13_lv_pmos  w=2u     l={lm}   ng=1
xp_m3     outp   p3     vdd    vdd  sg13_lv_pmos  w=2u     l={lm}   ng=1  m={b}

* estimated wire load
cw_nt     nt     vss  2f
cw_n1     n1     vss  2f
cw_n2     n2     vss  2f
cw_n3     n3     vss  2f
cw_pt     pt     vss  2f
cw_p1     p1     vss  2f
cw_p2     p2     vss  2f
cw_p3     p3     vss  2f

.ends cp_amp

* ------------------------------------------------------------------------------
* pump
* ------------------------------------------------------------------------------
.subckt cp up upb dn dnb trim2 trim1 trim0 hold iref vmid out c1 vdd vss

* ------------------------------------------------------------------------------
* control inverters
* ------------------------------------------------------------------------------
xt0_p     trim0b trim0  vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ static, minimum inverter
xt0_n     trim0b trim0  vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xt1_p     trim1b trim1  vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xt1_n     trim1b trim1  vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xt2_p     trim2b trim2  vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xt2_n     trim2b trim2  vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xh_p      holdb  hold   vdd    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1
xh_n      holdb  hold   vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

* ------------------------------------------------------------------------------
* reference and cascode bias
* ------------------------------------------------------------------------------
xnref     iref   iref   vss    vss  sg13_lv_nmos  w=20u    l=4u     ng=4  $ 50 uA, VOV 0.25 V, long L so copies hold at any VDS
xncp      vbp    iref   vss    vss  sg13_lv_nmos  w=19.2u  l=4u     ng=4  $ unit copy for the up reference, 4 % narrow to trim the unit to 50 uA
xncc      vcasp  iref   vss    vss  sg13_lv_nmos  w=20u    l=4u     ng=4  m=8  $ 400 uA, sinks the gate charge of the up cascodes

* up reference, a replica of one source and cascode
xpref_s   pref   vbp    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  $ unit, gm/ID 16, 50 uA
xpref_c   vbp    vcasp  pref   vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=1  $ unit cascode
xpcas     vcasp  vcasp  vdd    vdd  sg13_lv_pmos  w=1.4u   l=0.13u  ng=1  m=8  $ 1/6 of the cascode, VDS 0.17 to 0.21 V on the source over corners
xcvcasp   vcasp  vss           cap_cmim  w=82u  l=82u                       $ 10 pF, holds vcasp through a gate edge

* down reference, fed from the up side so the halves track
xpn_s     pn     vbp    vdd    vdd  sg13_lv_pmos  w=83.2u  l=0.4u   ng=8  $ 1.3 units from the up side, the balance pair takes back the excess
xpn_c     vbn    vcasp  pn     vdd  sg13_lv_pmos  w=10.4u  l=0.13u  ng=1
xnref_c   vbn    vcasn  nref   vss  sg13_lv_nmos  w=3u     l=0.13u  ng=1  $ unit cascode
xnref_s   nref   vbn    vss    vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4
xpnc_s    pnc    vbp    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  m=8  $ 400 uA, feeds the gate charge of the down cascodes
xpnc_c    vcasn  vcasp  pnc    vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=1  m=8
xncas     vcasn  vcasn  vss    vss  sg13_lv_nmos  w=0.7u   l=0.13u  ng=1  m=8  $ 1/4 of the cascode, VDS about 0.17 V on the sink
xcvcasn   vcasn  vss           cap_cmim  w=82u  l=82u                       $ 10 pF

* ------------------------------------------------------------------------------
* up source, 20 units plus 2, 4 and 8 by trim
* ------------------------------------------------------------------------------
xps_base  pcsb   vbp    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  m=20  $ unit of 50 uA at gm/ID 16
xps_0     pcs0   gp0    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  m=2
xps_1     pcs1   gp1    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  m=4
xps_2     pcs2   gp2    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  m=8

* steering cascodes
* The cascode of each segment is split into an out half and a dummy half, and
* the current is steered by their gates, which swing between vcasp (on) and
* vdd (off). The on half stays in saturation, so the source node keeps its
* voltage whichever way the current goes and does not ride on out. Every
* segment keeps its own pair, so each unit sees the replica's stack at every
* code.
xpo_base  out    gate_up_out   pcsb  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=20  $ gm/ID about 12, 0.4 pF of gate for the whole half
xpo_0     out    gate_up_out   pcs0  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=2
xpo_1     out    gate_up_out   pcs1  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=4
xpo_2     out    gate_up_out   pcs2  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=8
xpd_base  dummy  gate_up_dummy pcsb  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=20
xpd_0     dummy  gate_up_dummy pcs0  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=2
xpd_1     dummy  gate_up_dummy pcs1  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=4
xpd_2     dummy  gate_up_dummy pcs2  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  m=8

* gate switches
xgp0_n    gp0    trim0  vbp    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ static, minimum size
xgp0_p    gp0    trim0b vbp    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgp0_off  gp0    trim0  vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgp1_n    gp1    trim1  vbp    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xgp1_p    gp1    trim1b vbp    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgp1_off  gp1    trim1  vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgp2_n    gp2    trim2  vbp    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xgp2_p    gp2    trim2b vbp    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgp2_off  gp2    trim2  vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1

* gate drivers
* The pull-down to vcasp is five times wider than the pull-up, because it
* has 0.4 V of back bias at slow and the half that turns on must conduct
* before the other turns off, so the source node never floats.
xbu_p     up_buf        upb     vdd    vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=2  $ fanout 5 into the driver, light load for the PFD
xbu_n     up_buf        upb     vss    vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1
xbub_p    upb_buf       up      vdd    vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=2
xbub_n    upb_buf       up      vss    vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1
xgpo_p    gate_up_out   up_buf  vdd    vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=4  $ turn-off
xgpo_n    gate_up_out   up_buf  vcasp  vss  sg13_lv_nmos  w=120u  l=0.13u  ng=8  $ turn-on
xgpd_p    gate_up_dummy upb_buf vdd    vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=4
xgpd_n    gate_up_dummy upb_buf vcasp  vss  sg13_lv_nmos  w=120u  l=0.13u  ng=8

* ------------------------------------------------------------------------------
* down sink, 20 units plus 2, 4 and 8 by trim
* ------------------------------------------------------------------------------
xns_base  ncsb   vbn    vss    vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4  m=20  $ unit of 50 uA at gm/ID 16
xns_0     ncs0   gn0    vss    vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4  m=2
xns_1     ncs1   gn1    vss    vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4  m=4
xns_2     ncs2   gn2    vss    vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4  m=8

* steering cascodes, gates between vcasn (on) and vss (off)
xno_base  out    gate_dn_out   ncsb  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=20  $ gm/ID about 12
xno_0     out    gate_dn_out   ncs0  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=2
xno_1     out    gate_dn_out   ncs1  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=4
xno_2     out    gate_dn_out   ncs2  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=8
xnd_base  dummy  gate_dn_dummy ncsb  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=20
xnd_0     dummy  gate_dn_dummy ncs0  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=2
xnd_1     dummy  gate_dn_dummy ncs1  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=4
xnd_2     dummy  gate_dn_dummy ncs2  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1  m=8

* gate switches
xgn0_n    gn0    trim0  vbn    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ static, minimum size
xgn0_p    gn0    trim0b vbn    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgn0_off  gn0    trim0b vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xgn1_n    gn1    trim1  vbn    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xgn1_p    gn1    trim1b vbn    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgn1_off  gn1    trim1b vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xgn2_n    gn2    trim2  vbn    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xgn2_p    gn2    trim2b vbn    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgn2_off  gn2    trim2b vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

* gate drivers
* The pull-ups sit in a well tied to vcasn to avoid back bias.
xbd_p     dn_buf        dnb     vdd    vdd    sg13_lv_pmos  w=16u   l=0.13u  ng=2  $ as on the up side
xbd_n     dn_buf        dnb     vss    vss    sg13_lv_nmos  w=8u    l=0.13u  ng=1
xbdb_p    dnb_buf       dn      vdd    vdd    sg13_lv_pmos  w=16u   l=0.13u  ng=2
xbdb_n    dnb_buf       dn      vss    vss    sg13_lv_nmos  w=8u    l=0.13u  ng=1
xgno_p    gate_dn_out   dnb_buf vcasn  vcasn  sg13_lv_pmos  w=48u   l=0.13u  ng=4  $ turn-on
xgno_n    gate_dn_out   dnb_buf vss    vss    sg13_lv_nmos  w=8u    l=0.13u  ng=1  $ turn-off
xgnd_p    gate_dn_dummy dn_buf  vcasn  vcasn  sg13_lv_pmos  w=48u   l=0.13u  ng=4
xgnd_n    gate_dn_dummy dn_buf  vss    vss    sg13_lv_nmos  w=8u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* replica and amplifiers
* ------------------------------------------------------------------------------
* The replica is one unit of each half with its cascodes on. Its amplifier
* trims the down reference until the replica node sits at c1, so the halves
* match at the lock voltage. It follows c1 and not out, because out carries
* the pulse kicks, and a replica that chased them moved the down current
* within each cycle and made the closed loop ring. The dummy amplifier holds
* the steered-off node at out.
*
* Near the rails one half leaves saturation, the replica node loses its
* output resistance and the proportional amplifier alone leaves a large
* error at slow. A second, integrating amplifier on cint steers a balance
* pair that takes current back from the down reference, so the replica
* settles on c1 at any output voltage. The integrator is slow beside the
* proportional loop, which still sets the fast response. With c1 held
* outside the output range it winds to a rail and takes about 1.5 us to
* return.
xrp_s     rps    vbp    vdd    vdd  sg13_lv_pmos  w=64u    l=0.4u   ng=8  $ one unit of the up source
xrp_c     replica vcasp rps    vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=1  $ one unit of the up cascode, on
xrn_c     replica vcasn rns    vss  sg13_lv_nmos  w=3u     l=0.13u  ng=1  $ one unit of the down cascode, on
xrn_s     rns    vbn    vss    vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4  $ one unit of the down sink
xcrep     replica vss          cap_cmim  w=45u  l=45u                       $ 3 pF, dominant pole of the replica loop
xamp_rep  replica c1    vbn    iref  vbp  vdd  vss  cp_amp  tn=0.4u  tp=1.28u b=12  $ 1 uA tails, 12 uA out
xamp_int  c1     replica vint iref  vbp  vdd  vss  cp_amp  tn=0.4u  tp=1.28u b=1  lm=4u  wp=16u  wn=8u  $ 1 uA out, wide long loads keep the n pair saturated at 1.0 V
xcint     vint   vss           cap_cmim  w=40u  l=40u                       $ 2.4 pF, integrator
xbl_tail  blt    iref   vss    vss  sg13_lv_nmos  w=24u    l=4u     ng=4  $ 60 uA, sets the trim range of the down reference
xbl_1     vbn    vint   blt    vss  sg13_lv_nmos  w=8u     l=0.5u   ng=2  $ moderate inversion for gain from vint
xbl_2     vdd    vmid   blt    vss  sg13_lv_nmos  w=8u     l=0.5u   ng=2  $ matches xbl_1, balanced at vmid
xamp_dum  out    dummy  dummy  iref  vbp  vdd  vss  cp_amp  tn=6u    tp=19.2u b=4   $ 15 uA tails, 60 uA out
xcdum     dummy  vss           cap_cmim  w=50u  l=50u                       $ 3.7 pF, holds the node through a pulse

* ------------------------------------------------------------------------------
* hold preset buffer
* ------------------------------------------------------------------------------
* Unity-gain current-mirror amplifier, on only in hold. The filter capacitors
* are its compensation. The pump itself stays on the dummy node in hold,
* because the PFD holds both flops reset while hold is asserted.
xbt_s     bts    iref   vss    vss  sg13_lv_nmos  w=20u    l=4u     ng=4  m=3  $ 150 uA tail, slews C1 at 1.8 mA
xbt_sw    bt     hold   bts    vss  sg13_lv_nmos  w=6u     l=0.13u  ng=1  $ enable, 20 mV drop
xb_1      b1     vmid   bt     vss  sg13_lv_nmos  w=16u    l=0.3u   ng=4  $ weak inversion for gain
xb_2      b2     preset bt     vss  sg13_lv_nmos  w=16u    l=0.3u   ng=4
xb_l1     b1     b1     vdd    vdd  sg13_lv_pmos  w=22u    l=0.7u   ng=4  $ L for output resistance
xb_l2     b2     b2     vdd    vdd  sg13_lv_pmos  w=22u    l=0.7u   ng=4
xb_m1     preset b1     vdd    vdd  sg13_lv_pmos  w=22u    l=0.7u   ng=4  m=12  $ mirror gain 12 for slew, L for gain
xb_m2     b3     b2     vdd    vdd  sg13_lv_pmos  w=22u    l=0.7u   ng=4
xb_d3     b3     b3     vss    vss  sg13_lv_nmos  w=8u     l=0.7u   ng=2  $ matches the p mirror at 50 uA
xb_m3     preset b3     vss    vss  sg13_lv_nmos  w=8u     l=0.7u   ng=2  m=12

* off outside hold
xb_off1   b1     hold   vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ pulls the mirrors off, no leak into vctrl
xb_off2   b2     hold   vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xb_off3   b3     holdb  vss    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

* preset switches
xbo_n     out    hold   preset vss  sg13_lv_nmos  w=10u    l=0.13u  ng=2  $ C2 only, 0.4 kohm is enough
xbo_p     out    holdb  preset vdd  sg13_lv_pmos  w=20u    l=0.13u  ng=4
xbc_n     c1     hold   preset vss  sg13_lv_nmos  w=40u    l=0.13u  ng=8  $ about 100 ohm at mid-rail into C1
xbc_p     c1     holdb  preset vdd  sg13_lv_pmos  w=80u    l=0.13u  ng=16

* ------------------------------------------------------------------------------
* estimated wire load
* ------------------------------------------------------------------------------
cw_trim0b trim0b vss  2f
cw_trim1b trim1b vss  2f
cw_trim2b trim2b vss  2f
cw_holdb  holdb  vss  2f
cw_vbp    vbp    vss  2f
cw_vbn    vbn    vss  2f
cw_vcasp  vcasp  vss  2f
cw_vcasn  vcasn  vss  2f
cw_pref   pref   vss  2f
cw_pn     pn     vss  2f
cw_nref   nref   vss  2f
cw_pnc    pnc    vss  2f
cw_pcsb   pcsb   vss  2f
cw_pcs0   pcs0   vss  2f
cw_pcs1   pcs1   vss  2f
cw_pcs2   pcs2   vss  2f
cw_gp0    gp0    vss  2f
cw_gp1    gp1    vss  2f
cw_gp2    gp2    vss  2f
cw_ncsb   ncsb   vss  2f
cw_ncs0   ncs0   vss  2f
cw_ncs1   ncs1   vss  2f
cw_ncs2   ncs2   vss  2f
cw_gn0    gn0    vss  2f
cw_gn1    gn1    vss  2f
cw_gn2    gn2    vss  2f
cw_dummy  dummy  vss  2f
cw_up_buf up_buf vss  2f
cw_upb_buf upb_buf vss 2f
cw_dn_buf dn_buf vss  2f
cw_dnb_buf dnb_buf vss 2f
cw_gate_up_out   gate_up_out   vss  2f
cw_gate_up_dummy gate_up_dummy vss  2f
cw_gate_dn_out   gate_dn_out   vss  2f
cw_gate_dn_dummy gate_dn_dummy vss  2f
cw_rps    rps    vss  2f
cw_rns    rns    vss  2f
cw_replica replica vss 2f
cw_vint   vint   vss  2f
cw_blt    blt    vss  2f
cw_bts    bts    vss  2f
cw_bt     bt     vss  2f
cw_b1     b1     vss  2f
cw_b2     b2     vss  2f
cw_b3     b3     vss  2f
cw_preset preset vss  2f

.ends cp
