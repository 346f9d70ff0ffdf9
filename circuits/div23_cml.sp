* ==============================================================================
* div23_cml.sp  gated CML 2/3 divider cell
* ==============================================================================

* The end-of-cycle latches follow Huang et al., A 1.78-3.05 GHz fractional-N
* frequency synthesizer with power reduced multi-modulus divider, section 3.4
* (Fig. 8 and 9). Their tails run only while lc or lp is high. A pull-up parks
* each of them in its idle state (q low) while both are low, so the latch
* wakes from a known state instead of from a balanced one.

* scale sets the current: 1 gives 0.9 mA in the latches with every tail on,
* cell 1 runs at 2 and cell 2 at 0.5. Widths scale with it and load
* resistors scale inversely, so the swing stays at 0.4 V. boost scales the
* end-of-cycle latches alone, and cell 2 runs them at 2 because its latch 3
* output drives the mi pair of cell 1.

* regen scales the hold pairs alone. It sets each latch's regeneration gain,
* which must stay above 1 at slow, or a cell can settle into a balanced state
* in which its outputs toggle by only 0.08 V under a full clock.

* ------------------------------------------------------------------------------
* output latch, transparent while ck_p is high
* ------------------------------------------------------------------------------
* It runs at 1.5 times the current of the others: its output clocks the next
* cell through a coupling capacitor and needs the swing at 4.8 GHz.
.subckt div23_cml_latch ck_p ck_n d_p d_n q_p q_n bias vdd vss params: scale=1 regen=1

* loads
xload_p  vdd  q_p   vss  rppd          w=1u          l={4.8u/scale} b=0     $ 1.3 kohm, 0.4 V swing at 0.3 mA
xload_n  vdd  q_n   vss  rppd          w=1u          l={4.8u/scale} b=0     $ 1.3 kohm, 0.4 V swing at 0.3 mA

* sample and hold
xsample_p  q_n  d_p  sample  vss  sg13_lv_nmos  w={6u*scale}  l=0.13u  ng=2   $ delay table, 4 um per 0.2 mA
xsample_n  q_p  d_n  sample  vss  sg13_lv_nmos  w={6u*scale}  l=0.13u  ng=2   $ as xsample_p
xhold_p    q_n  q_p  hold    vss  sg13_lv_nmos  w={6u*scale*regen} l=0.13u  ng=2  $ regen sets the hold gain, see the cell
xhold_n    q_p  q_n  hold    vss  sg13_lv_nmos  w={6u*scale*regen} l=0.13u  ng=2  $ as xhold_p

* clock and tail
xclock_p  sample  ck_p  tail  vss  sg13_lv_nmos  w={9u*scale}   l=0.13u  ng=2  $ delay table, steers fully on a 0.3 V clock
xclock_n  hold    ck_n  tail  vss  sg13_lv_nmos  w={9u*scale}   l=0.13u  ng=2  $ as xclock_p
xtail     tail    bias  vss   vss  sg13_lv_nmos  w={24u*scale}  l=0.26u  ng=4  $ 6x the 50 uA diode, Vdsat under 0.15 V

* estimated wire load
cw_sample  sample  vss  2f
cw_hold    hold    vss  2f
cw_tail    tail    vss  2f
.ends

* ------------------------------------------------------------------------------
* prescaler AND latch, d AND NOT swallow, transparent while ck_p is high
* ------------------------------------------------------------------------------
.subckt div23_cml_latch_swallow ck_p ck_n d_p d_n sw_p sw_n enable q_p q_n bias vdd vss params: scale=1 regen=1

* loads
xload_p  vdd  q_p   vss  rppd          w=1u          l={7.2u/scale} b=0     $ 2 kohm, 0.4 V swing at 0.2 mA
xload_n  vdd  q_n   vss  rppd          w=1u          l={7.2u/scale} b=0     $ 2 kohm, 0.4 V swing at 0.2 mA

* sample and hold
* Set needs d and no swallow in series, reset takes either in parallel. The
* enable switch keeps an idle swallow latch, both outputs high, out of it.
* It follows lp, which falls while the end-of-cycle tails still run and hold
* the swallow low; on lc it would race the tails turning off.
xsample_p  q_n     d_p     series  vss  sg13_lv_nmos  w={4u*scale}   l=0.13u  ng=2  $ delay table, 4 um per 0.2 mA
xkeep      series  sw_n    sample  vss  sg13_lv_nmos  w={8u*scale}   l=0.13u  ng=2  $ triode switch, about 30 mV drop
xsample_n  q_p     d_n     sample  vss  sg13_lv_nmos  w={4u*scale}   l=0.13u  ng=2  $ as xsample_p
xswallow   q_p     sw_p    gate    vss  sg13_lv_nmos  w={4u*scale}   l=0.13u  ng=2  $ as xsample_n
xenable    gate    enable  sample  vss  sg13_lv_nmos  w={4u*scale}   l=0.13u  ng=2  $ triode switch, light load on lp
xhold_p    q_n     q_p     hold    vss  sg13_lv_nmos  w={4u*scale*regen} l=0.13u  ng=2  $ regen sets the hold gain, see the cell
xhold_n    q_p     q_n     hold    vss  sg13_lv_nmos  w={4u*scale*regen} l=0.13u  ng=2  $ as xhold_p

* clock and tail
xclock_p  sample  ck_p  tail  vss  sg13_lv_nmos  w={6u*scale}   l=0.13u  ng=2  $ delay table, steers fully on a 0.3 V clock
xclock_n  hold    ck_n  tail  vss  sg13_lv_nmos  w={6u*scale}   l=0.13u  ng=2  $ as xclock_p
xtail     tail    bias  vss   vss  sg13_lv_nmos  w={16u*scale}  l=0.26u  ng=4  $ 4x the 50 uA diode

* estimated wire load
cw_sample  sample  vss  2f
cw_series  series  vss  2f
cw_hold    hold    vss  2f
cw_tail    tail    vss  2f
cw_gate    gate    vss  2f
.ends

* ------------------------------------------------------------------------------
* end-of-cycle AND latch, d AND a, gated by lc and lp
* ------------------------------------------------------------------------------
.subckt div23_cml_latch_gated ck_p ck_n d_p d_n a a_b lc lp q_p q_n bias vdd vss params: scale=1 regen=1

* loads and idle pull-up
* The pull-up is two devices in series, so it parks q only while both gates
* are low and never fights a running tail.
xload_p  vdd     q_p  vss     rppd          w=1u  l={7.2u/scale} b=0        $ 2 kohm, 0.4 V swing at 0.2 mA
xload_n  vdd     q_n  vss     rppd          w=1u  l={7.2u/scale} b=0        $ 2 kohm, 0.4 V swing at 0.2 mA
xpark_c  parked  lc   vdd     vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2        $ two in series hold q_n within 0.1 V of vdd
xpark_p  q_n     lp   parked  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2        $ as xpark_c

* sample and hold
* a and a_b form a pair, so they take either a CMOS pair or a CML output.
xsample_p  q_n    d_p  and     vss  sg13_lv_nmos  w={8u*scale}  l=0.13u  ng=2  $ twice xsample_n, the set path is a stack
xand       and    a    sample  vss  sg13_lv_nmos  w={8u*scale}  l=0.13u  ng=2  $ as xsample_p
xsample_n  q_p    d_n  sample  vss  sg13_lv_nmos  w={4u*scale}  l=0.13u  ng=2  $ as xsample_p
xand_b     q_p    a_b  sample  vss  sg13_lv_nmos  w={4u*scale}  l=0.13u  ng=2  $ takes the whole current while a is low
xhold_p    q_n    q_p  hold    vss  sg13_lv_nmos  w={4u*scale*regen}  l=0.13u  ng=2  $ regen sets the hold gain, see the cell
xhold_n    q_p    q_n  hold    vss  sg13_lv_nmos  w={4u*scale*regen}  l=0.13u  ng=2  $ as xhold_p

* clock, tail and gate
* The switches sit on the tail drain, so the tail source and its gate charge
* stay put and the shared bias line barely moves when they close.
xclock_p  sample  ck_p  common  vss  sg13_lv_nmos  w={6u*scale}   l=0.13u  ng=2  $ delay table, steers fully on a 0.3 V clock
xclock_n  hold    ck_n  common  vss  sg13_lv_nmos  w={6u*scale}   l=0.13u  ng=2  $ as xclock_p
xgate_c   common  lc    tail    vss  sg13_lv_nmos  w={8u*scale}   l=0.13u  ng=2  $ under 20 mV at 0.2 mA, on within 30 ps
xgate_p   common  lp    tail    vss  sg13_lv_nmos  w={8u*scale}   l=0.13u  ng=2  $ as xgate_c, holds the tail while lp outlasts lc
xtail     tail    bias  vss     vss  sg13_lv_nmos  w={16u*scale}  l=0.26u  ng=4  $ 4x the 50 uA diode

* estimated wire load
cw_sample  sample  vss  2f
cw_and     and     vss  2f
cw_hold    hold    vss  2f
cw_tail    tail    vss  2f
cw_common  common  vss  2f
cw_parked  parked  vss  2f
.ends

* ------------------------------------------------------------------------------
* cell with a differential mi
* ------------------------------------------------------------------------------
* mo_p and mo_n are latch 3 itself, and mo is its CMOS copy.
.subckt div23_cml_core fi_p fi_n fo_p fo_n mi mi_b mo mo_p mo_n p lc lp ibias vdd vss params: scale=1 boost=1 regen=1

* bias
* The clock common mode sits on the ibias pin, one diode plus 6.6 kohm above
* ground, which leaves the tails about 0.2 V.
xshift    ibias  bias   vss  rppd          w=1u    l=25u   b=0                $ 6.6 kohm, clock common mode near 0.8 V
xdiode    bias   bias   vss  vss  sg13_lv_nmos  w=4u    l=0.26u  ng=2         $ tail reference, 50 uA
xcbias    bias   vss    cap_cmim  w=16.3u  l=16.3u                            $ 400 fF, holds the tails while the gates switch
xcshift   ibias  vss    cap_cmim  w=11.5u  l=11.5u                            $ 200 fF, clock bias return

* clock coupling
* The end-of-cycle latches take their clock through capacitors of their own:
* their clock pairs lose their gate charge when the tails switch, and on a
* shared node that step would move the prescaler clock common mode. The
* clock common mode stays near 0.8 V at every corner, which keeps the clock
* pairs out of triode. Taken straight from the buffer at 1.05 V, it left the
* end-of-cycle latches transparent in their hold phase at fast.
xcouple_p  fi_p   ck_p   cap_cmim  w=14.1u  l=14.1u                          $ 300 fF, passes 85% of the buffer swing
xcouple_n  fi_n   ck_n   cap_cmim  w=14.1u  l=14.1u                          $ as xcouple_p
xbias_p    ibias  ck_p   vss  rppd  w=0.5u  l=10u  b=0                        $ 5 kohm, corner 110 MHz
xbias_n    ibias  ck_n   vss  rppd  w=0.5u  l=10u  b=0                        $ as xbias_p
xcouple_ep fi_p   eck_p  cap_cmim  w=10u    l=10u                            $ 150 fF, passes 80% of the buffer swing
xcouple_en fi_n   eck_n  cap_cmim  w=10u    l=10u                            $ as xcouple_ep
xbias_ep   ibias  eck_p  vss  rppd  w=0.5u  l=10u  b=0                        $ 5 kohm, corner 210 MHz
xbias_en   ibias  eck_n  vss  rppd  w=0.5u  l=10u  b=0                        $ as xbias_ep

* prescaler latches, always on
xlatch1  ck_p  ck_n  fo_n  fo_p  q4_p  q4_n  lp  q1_p  q1_n  bias  vdd  vss  div23_cml_latch_swallow  scale={scale}  regen={regen}
xlatch2  ck_n  ck_p  q1_p  q1_n  fo_p  fo_n  bias  vdd  vss  div23_cml_latch  scale={scale}  regen={regen}

* end-of-cycle latches, gated
xlatch3  eck_p  eck_n  fo_p  fo_n  mi  mi_b  lc  lp  mo_p  mo_n  bias  vdd  vss  div23_cml_latch_gated  scale={scale*boost}  regen={regen}
xlatch4  eck_n  eck_p  mo_p  mo_n  p   p_b   lc  lp  q4_p  q4_n  bias  vdd  vss  div23_cml_latch_gated  scale={scale*boost}  regen={regen}

* program inverse
xp_p    p_b   p   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u                      $ static input
xp_n    p_b   p   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u                      $ static input

* mod to CMOS, gated with the end-of-cycle latches
* copy is the inverse of latch 3 and is held high while lc and lp are both
* low, which masks the floating amplifier of an idle cell. Both edges of mo
* then follow latch 3, so the pulse lasts one input period of the cell.
xmod_p    copy     mo_p    mtail    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ full steer on 0.4 V
xmod_n    mirror   mo_n    mtail    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ as xmod_p
xmod_d    mirror   mirror  vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ mirror diode
xmod_m    copy     mirror  vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ mirror output
xmod_c    mtail    lc      msource  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ gate switch
xmod_g    mtail    lp      msource  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ gate switch, holds while lp outlasts lc
xmod_t    msource  bias    vss      vss  sg13_lv_nmos  w=16u   l=0.26u  ng=4  $ 0.2 mA, slews the output inverter in 30 ps
xmask_c   masked   lc      vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ two in series against the mirror output
xmask_p   copy     lp      masked   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2  $ as xmask_c
xout_p    mo       copy    vdd      vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=4  $ 40 fF of wire, switches and the retime input
xout_n    mo       copy    vss      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ 40 fF of wire, switches and the retime input

* estimated wire load
cw_bias     bias     vss  2f
cw_ck_p     ck_p     vss  2f
cw_ck_n     ck_n     vss  2f
cw_eck_p    eck_p    vss  2f
cw_eck_n    eck_n    vss  2f
cw_q1_p     q1_p     vss  2f
cw_q1_n     q1_n     vss  2f
cw_q4_p     q4_p     vss  2f
cw_q4_n     q4_n     vss  2f
cw_p_b      p_b      vss  2f
cw_copy     copy     vss  2f
cw_mirror   mirror   vss  2f
cw_mtail    mtail    vss  2f
cw_msource  msource  vss  2f
cw_masked   masked   vss  2f
.ends

* ------------------------------------------------------------------------------
* cell with a CMOS mi and the CML mo
* ------------------------------------------------------------------------------
.subckt div23_cml_cmos fi_p fi_n fo_p fo_n mi mo mo_p mo_n p lc lp ibias vdd vss params: scale=1 boost=1 regen=1

* mi inverse
xmi_p   mi_b  mi  vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2                $ mi_b within 50 ps of mi at slow
xmi_n   mi_b  mi  vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u                      $ mi_b within 50 ps of mi at slow

xcore  fi_p fi_n fo_p fo_n mi mi_b mo mo_p mo_n p lc lp ibias vdd vss div23_cml_core scale={scale} boost={boost} regen={regen}

* estimated wire load
cw_mi_b  mi_b  vss  2f
.ends

* ------------------------------------------------------------------------------
* cell with a CMOS mi
* ------------------------------------------------------------------------------
.subckt div23_cml fi_p fi_n fo_p fo_n mi mo p lc lp ibias vdd vss params: scale=1 boost=1 regen=1

xcell  fi_p fi_n fo_p fo_n mi mo mo_p mo_n p lc lp ibias vdd vss div23_cml_cmos scale={scale} boost={boost} regen={regen}

* estimated wire load
cw_mo_p  mo_p  vss  2f
cw_mo_n  mo_n  vss  2f
.ends
