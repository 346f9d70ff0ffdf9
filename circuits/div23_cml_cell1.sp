* ==============================================================================
* div23_cml_cell1.sp  first gated CML 2/3 cell, CML mi pair
* ==============================================================================

* The end-of-cycle latches follow Huang et al., A 1.78-3.05 GHz fractional-N
* frequency synthesizer with power reduced multi-modulus divider, section 3.4
* (Fig. 8 and 9). Their tails run only while lc or lp is high, and a pull-up
* parks each of them in its idle state (q low) while both are low, so the
* latch wakes from a known state instead of from a balanced one.

* The hold pairs are 1.5 times the width of their sample pairs. Each latch's
* regeneration gain must stay above 1 at slow, or the cell can settle into a
* balanced state in which its outputs toggle by only 0.08 V under a full clock.

* The sample, hold and clock pairs are 0.7 times the widths of the delay
* table at its currents, and the AND pair of latch 3 is 0.35 times. With the
* full widths, the 8 to 13 fF of extracted wiring on each latch output held
* the cell to 4.2 GHz at slow.

* The cell is drawn, so it carries no estimated wire loads. LVS refuses ideal
* capacitors, and the extracted netlist brings the wiring instead.

.subckt div23_cml_cell1 fi_p fi_n fo_p fo_n mi_p mi_n mo mo_p mo_n p lc lp ibias vdd vss

* ------------------------------------------------------------------------------
* latch 1, prescaler AND latch, fo_n AND NOT q4, transparent while ck_p is high
* ------------------------------------------------------------------------------
* Set needs d and no swallow in series, reset takes either in parallel. The
* enable switch keeps an idle latch 4, both outputs high, out of it. It follows
* lp, which falls while the end-of-cycle tails still run and hold the swallow
* low, whereas lc would race the tails turning off.

* loads
xl1_load_p    vdd        q1_p   vss        rppd          w=1u    l=3.6u   b=0     $ 0.94 kohm, 0.4 V swing at 0.4 mA
xl1_load_n    vdd        q1_n   vss        rppd          w=1u    l=3.6u   b=0     $ as xl1_load_p

* sample and hold
xl1_sample_p  q1_n       fo_n   l1_series  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ 0.7x the delay table, less load on fo
xl1_keep      l1_series  q4_n   l1_sample  vss  sg13_lv_nmos  w=11.2u l=0.13u  ng=2  $ triode switch, about 45 mV drop
xl1_sample_n  q1_p       fo_p   l1_sample  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ as xl1_sample_p
xl1_swallow   q1_p       q4_p   l1_gate    vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ as xl1_sample_n, less load on q4
xl1_enable    l1_gate    lp     l1_sample  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ triode switch, light load on lp
xl1_hold_p    q1_n       q1_p   l1_hold    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 1.5x the sample pair, gain above 1 at slow
xl1_hold_n    q1_p       q1_n   l1_hold    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl1_hold_p

* clock and tail
xl1_clock_p   l1_sample  ck_p   l1_tail    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 0.7x the delay table, steers fully on a 0.3 V clock
xl1_clock_n   l1_hold    ck_n   l1_tail    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl1_clock_p
xl1_tail      l1_tail    bias   vss        vss  sg13_lv_nmos  w=32u   l=0.26u  ng=4  $ 8x the 50 uA diode, 0.4 mA

* ------------------------------------------------------------------------------
* latch 2, output latch, transparent while ck_n is high
* ------------------------------------------------------------------------------
* It runs at 1.5 times the current of the others, because fo clocks the next
* cell through a coupling capacitor and needs the swing at 4.8 GHz.

* loads
xl2_load_p    vdd        fo_p   vss        rppd          w=1u    l=2.4u   b=0     $ 0.62 kohm, 0.4 V swing at 0.6 mA
xl2_load_n    vdd        fo_n   vss        rppd          w=1u    l=2.4u   b=0     $ as xl2_load_p

* sample and hold
xl2_sample_p  fo_n       q1_p   l2_sample  vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 0.7x the delay table, less load on q1
xl2_sample_n  fo_p       q1_n   l2_sample  vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl2_sample_p
xl2_hold_p    fo_n       fo_p   l2_hold    vss  sg13_lv_nmos  w=12.6u l=0.13u  ng=2  $ 1.5x the sample pair, gain above 1 at slow
xl2_hold_n    fo_p       fo_n   l2_hold    vss  sg13_lv_nmos  w=12.6u l=0.13u  ng=2  $ as xl2_hold_p

* clock and tail
xl2_clock_p   l2_sample  ck_n   l2_tail    vss  sg13_lv_nmos  w=12.6u l=0.13u  ng=2  $ 0.7x the delay table, steers fully on a 0.3 V clock
xl2_clock_n   l2_hold    ck_p   l2_tail    vss  sg13_lv_nmos  w=12.6u l=0.13u  ng=2  $ as xl2_clock_p
xl2_tail      l2_tail    bias   vss        vss  sg13_lv_nmos  w=48u   l=0.26u  ng=4  $ 12x the 50 uA diode, Vdsat under 0.15 V

* ------------------------------------------------------------------------------
* latch 3, end-of-cycle AND latch, fo_p AND mi, gated by lc and lp
* ------------------------------------------------------------------------------
* The pull-up is two devices in series, so it parks mo_n only while both
* gates are low and never fights a running tail. The gate switches sit on the
* tail drain, so the tail source and its gate charge stay put and the shared
* bias line barely moves when they close.

* loads and idle pull-up
xl3_load_p    vdd        mo_p       vss        rppd          w=1u    l=3.6u   b=0     $ 0.94 kohm, 0.4 V swing at 0.4 mA
xl3_load_n    vdd        mo_n       vss        rppd          w=1u    l=3.6u   b=0     $ as xl3_load_p
xl3_park_c    l3_parked  lc         vdd        vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ two in series hold mo_n within 0.1 V of vdd
xl3_park_p    mo_n       lp         l3_parked  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ as xl3_park_c

* sample and hold
xl3_sample_p  mo_n       fo_p       l3_and     vss  sg13_lv_nmos  w=11.2u l=0.13u  ng=2  $ twice xl3_sample_n, the set path is a stack
xl3_and       l3_and     mi_p       l3_sample  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ half of xl3_sample_p, lightens the mi pair of cell 2
xl3_sample_n  mo_p       fo_n       l3_sample  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ 0.7x the delay table, less load on fo
xl3_and_b     mo_p       mi_n       l3_sample  vss  sg13_lv_nmos  w=2.8u  l=0.13u  ng=2  $ half of xl3_sample_n, lightens the mi pair of cell 2
xl3_hold_p    mo_n       mo_p       l3_hold    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 1.5x xl3_sample_n, gain above 1 at slow
xl3_hold_n    mo_p       mo_n       l3_hold    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl3_hold_p

* clock, gate and tail
xl3_clock_p   l3_sample  eck_p      l3_common  vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 0.7x the delay table, steers fully on a 0.3 V clock
xl3_clock_n   l3_hold    eck_n      l3_common  vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl3_clock_p
xl3_gate_c    l3_common  lc         l3_tail    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=2  $ under 20 mV at 0.4 mA, on within 30 ps
xl3_gate_p    l3_common  lp         l3_tail    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=2  $ as xl3_gate_c, holds the tail while lp outlasts lc
xl3_tail      l3_tail    bias       vss        vss  sg13_lv_nmos  w=32u   l=0.26u  ng=4  $ 8x the 50 uA diode, 0.4 mA

* ------------------------------------------------------------------------------
* latch 4, end-of-cycle AND latch, mo_p AND p, gated by lc and lp
* ------------------------------------------------------------------------------

* loads and idle pull-up
xl4_load_p    vdd        q4_p       vss        rppd          w=1u    l=3.6u   b=0     $ 0.94 kohm, 0.4 V swing at 0.4 mA
xl4_load_n    vdd        q4_n       vss        rppd          w=1u    l=3.6u   b=0     $ as xl4_load_p
xl4_park_c    l4_parked  lc         vdd        vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ two in series hold q4_n within 0.1 V of vdd
xl4_park_p    q4_n       lp         l4_parked  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ as xl4_park_c

* sample and hold
xl4_sample_p  q4_n       mo_p       l4_and     vss  sg13_lv_nmos  w=11.2u l=0.13u  ng=2  $ twice xl4_sample_n, the set path is a stack
xl4_and       l4_and     p          l4_sample  vss  sg13_lv_nmos  w=11.2u l=0.13u  ng=2  $ as xl4_sample_p
xl4_sample_n  q4_p       mo_n       l4_sample  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ 0.7x the delay table, less load on mo
xl4_and_b     q4_p       p_b        l4_sample  vss  sg13_lv_nmos  w=5.6u  l=0.13u  ng=2  $ takes the whole current while p is low
xl4_hold_p    q4_n       q4_p       l4_hold    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 1.5x xl4_sample_n, gain above 1 at slow
xl4_hold_n    q4_p       q4_n       l4_hold    vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl4_hold_p

* clock, gate and tail
xl4_clock_p   l4_sample  eck_n      l4_common  vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ 0.7x the delay table, steers fully on a 0.3 V clock
xl4_clock_n   l4_hold    eck_p      l4_common  vss  sg13_lv_nmos  w=8.4u  l=0.13u  ng=2  $ as xl4_clock_p
xl4_gate_c    l4_common  lc         l4_tail    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=2  $ under 20 mV at 0.4 mA, on within 30 ps
xl4_gate_p    l4_common  lp         l4_tail    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=2  $ as xl4_gate_c, holds the tail while lp outlasts lc
xl4_tail      l4_tail    bias       vss        vss  sg13_lv_nmos  w=32u   l=0.26u  ng=4  $ 8x the 50 uA diode, 0.4 mA

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------
* The clock common mode sits on the ibias pin, one diode plus 6.6 kohm above
* ground, which leaves the tails about 0.2 V.
xshift      ibias  bias   vss  rppd               w=1u     l=25u    b=0        $ 6.6 kohm, clock common mode near 0.8 V
xdiode      bias   bias   vss  vss  sg13_lv_nmos  w=4u     l=0.26u  ng=2       $ tail reference, 50 uA
xcbias      bias   vss    cap_cmim                w=16.3u  l=16.3u             $ 400 fF, holds the tails while the gates switch
xcshift     ibias  vss    cap_cmim                w=11.5u  l=11.5u             $ 200 fF, clock bias return

* ------------------------------------------------------------------------------
* clock coupling
* ------------------------------------------------------------------------------
* Latches 3 and 4 take their clock through capacitors of their own. Their
* clock pairs lose their gate charge when the tails switch, and on a shared
* node that step would move the prescaler clock common mode. The common mode
* stays near 0.8 V at every corner, which keeps the clock pairs out of triode.
* Taken straight from the buffer at 1.05 V, it left the end-of-cycle latches
* transparent in their hold phase at fast.
xcouple_p   fi_p   ck_p   cap_cmim                w=14.1u  l=14.1u             $ 300 fF, passes 85% of the buffer swing
xcouple_n   fi_n   ck_n   cap_cmim                w=14.1u  l=14.1u             $ as xcouple_p
xbias_p     ibias  ck_p   vss  rppd               w=0.5u   l=10u    b=0        $ 5 kohm, corner 110 MHz
xbias_n     ibias  ck_n   vss  rppd               w=0.5u   l=10u    b=0        $ as xbias_p
xcouple_ep  fi_p   eck_p  cap_cmim                w=10u    l=10u               $ 150 fF, passes 80% of the buffer swing
xcouple_en  fi_n   eck_n  cap_cmim                w=10u    l=10u               $ as xcouple_ep
xbias_ep    ibias  eck_p  vss  rppd               w=0.5u   l=10u    b=0        $ 5 kohm, corner 210 MHz
xbias_en    ibias  eck_n  vss  rppd               w=0.5u   l=10u    b=0        $ as xbias_ep

* ------------------------------------------------------------------------------
* program inverse
* ------------------------------------------------------------------------------
xp_p        p_b    p      vdd  vdd  sg13_lv_pmos  w=0.5u   l=0.13u             $ static input
xp_n        p_b    p      vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u             $ static input

* ------------------------------------------------------------------------------
* mod copy, gated with latches 3 and 4
* ------------------------------------------------------------------------------
* copy is the inverse of latch 3 and is held high while lc and lp are both
* low, which masks the floating amplifier of an idle cell. Both edges of mo
* then follow latch 3, so the pulse lasts one input period of the cell.
xmod_p      copy     mo_p    mtail    vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2  $ full steer on 0.4 V
xmod_n      mirror   mo_n    mtail    vss  sg13_lv_nmos  w=2u   l=0.13u  ng=2  $ as xmod_p
xmod_d      mirror   mirror  vdd      vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=2  $ mirror diode
xmod_m      copy     mirror  vdd      vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=2  $ mirror output
xmod_c      mtail    lc      msource  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2  $ gate switch
xmod_g      mtail    lp      msource  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2  $ gate switch, holds while lp outlasts lc
xmod_t      msource  bias    vss      vss  sg13_lv_nmos  w=16u  l=0.26u  ng=4  $ 0.2 mA, slews the output inverter in 30 ps
xmask_c     masked   lc      vdd      vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=2  $ two in series against the mirror output
xmask_p     copy     lp      masked   vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=2  $ as xmask_c
xout_p      mo       copy    vdd      vdd  sg13_lv_pmos  w=6u   l=0.13u  ng=4  $ 40 fF of wire, switches and the retime input
xout_n      mo       copy    vss      vss  sg13_lv_nmos  w=3u   l=0.13u  ng=2  $ 40 fF of wire, switches and the retime input
.ends
