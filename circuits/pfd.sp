* ==============================================================================
* pfd.sp  tristate phase-frequency detector with latched reset
* ==============================================================================

* ------------------------------------------------------------------------------
* set flop with D tied high and asynchronous reset
* ------------------------------------------------------------------------------
.subckt pfd_flop clk rst q slave vdd vss

* clock phases
xclkb_p   clkb    clk     vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ minimum logic, 2:1 for equal edges
xclkb_n   clkb    clk     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xclkd_p   clkd    clkb    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xclkd_n   clkd    clkb    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* master latch
* The load device follows the delayed clock so that the slave gate is shut
* before the master moves.
xload     master  clkd    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmi_p     masterb master  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ drives the slave on reset
xmi_n     masterb master  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmf_pa    mfa     masterb vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ holding path, small
xmf_pb    mfb     rst     mfa   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmf_na    mfb     masterb vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmf_nb    mfb     rst     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmt_n     master  clk     mfb   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmt_p     master  clkb    mfb   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* slave latch
xst_n     slave   clk     masterb vss sg13_lv_nmos w=2u    l=0.13u  ng=1  $ fast path from the clock edge
xst_p     slave   clkb    masterb vdd sg13_lv_pmos w=2u    l=0.13u  ng=1
xq_pa     qa      slave   vdd   vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2  $ q rises as fast as it falls, so short pulses keep their width
xq_pb     q       rst     qa    vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2
xq_na     q       slave   vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xq_nb     q       rst     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xsf_p     sfb     q       vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ weak feedback
xsf_n     sfb     q       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xsk_n     slave   clkb    sfb   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xsk_p     slave   clk     sfb   vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* direct reset of the state nodes
* The reset pulls the master low while the clock is high and the slave high
* while it is low, so it clears the flop within two gates whatever the clock
* does, and never against a transparent latch. A clock that falls inside the
* reset used to leave the slave to the weak keeper, and the flop set itself
* again after the reset.
xrb_p     rstb    rst     vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ one gate load
xrb_n     rstb    rst     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmr_na    master  rst     mra   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ outruns the load device
xmr_nb    mra     clk     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xsr_pa    sra     clk     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ outruns the keeper
xsr_pb    slave   rstb    sra   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* estimated wire load
cw_clkb    clkb    vss  2f
cw_clkd    clkd    vss  2f
cw_master  master  vss  2f
cw_masterb masterb vss  2f
cw_mfa     mfa     vss  2f
cw_mfb     mfb     vss  2f
cw_slave   slave   vss  2f
cw_qa      qa      vss  2f
cw_sfb     sfb     vss  2f
cw_rstb    rstb    vss  2f
cw_mra     mra     vss  2f
cw_sra     sra     vss  2f

.ends pfd_flop

* ------------------------------------------------------------------------------
* detector
* ------------------------------------------------------------------------------
.subckt pfd ref div hold clear up upb dn dnb wide vdd vss

* flops
xflop_up  ref     reset   qup   slave_up  vdd  vss  pfd_flop
xflop_dn  div     reset   qdn   slave_dn  vdd  vss  pfd_flop

* both set
xboth_pa  both    qup     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ fast, it is in the reset loop
xboth_pb  both    qdn     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xboth_na  both    qup     ba    vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1
xboth_nb  ba      qdn     vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1

* reset, forced by hold
* The loop from q through both, the delay chain and reset back to q sets the
* reset delay. It must outlast the pump's gate drivers, which swing the
* steering cascode gates to their bias levels within about 250 ps at slow, so
* both halves deliver their full current at zero phase error.
xhb_p     holdb   hold    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ static, minimum
xhb_n     holdb   hold    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xrs_pa    reset   both_late  vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=2  $ drives four NOR inputs and two clears
xrs_pb    reset   holdb   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xrs_pc    reset   keep    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1
xrs_na    reset   both_late  ra   vss  sg13_lv_nmos  w=4.5u  l=0.13u  ng=1  $ three in series
xrs_nb    ra      holdb   rb    vss  sg13_lv_nmos  w=4.5u  l=0.13u  ng=1
xrs_nc    rb      keep    vss   vss  sg13_lv_nmos  w=4.5u  l=0.13u  ng=1

* reset delay chain
xrd1_p    both_d1   both      vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ minimum inverters, four add about 0.4 ns at slow
xrd1_n    both_d1   both      vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xrd2_p    both_d2   both_d1   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xrd2_n    both_d2   both_d1   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xrd3_p    both_d3   both_d2   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xrd3_n    both_d3   both_d2   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xrd4_p    both_late both_d3   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xrd4_n    both_late both_d3   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* reset latch
* keep holds the reset until both slave latches read cleared, so the reset
* cannot end before the slower flop is clear. keep must fall before both
* rises again, one gate against two, 33 to 56 ps to spare over corners.
xcl_pa    clearb  slave_up vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ shortens the blind time after a reset
xcl_pb    clearb  slave_dn vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xcl_na    clearb  slave_up ca   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xcl_nb    ca      slave_dn vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xkp_pa    keep    reset   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xkp_pb    keep    clearb  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xkp_na    keep    reset   ka    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ wins the race against both
xkp_nb    ka      clearb  vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* up drivers
* The true output goes through an always-on pass gate and one inverter, which
* tracks the two inverters of the complement to a few picoseconds.
xui_p     upq     qup     vdd   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=2  $ fanout 4 into both second stages
xui_n     upq     qup     vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1
xut_n     upt     vdd     upq   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1  $ delay of one inverter
xut_p     upt     vss     upq   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=1
xua_p     up      upt     vdd   vdd  sg13_lv_pmos  w=18u   l=0.13u  ng=6  $ sized for the former 0.3 pF switch gates, now one pump buffer
xua_n     up      upt     vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4  $ falls with the complement's rise
xub_p     upx     upq     vdd   vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2  $ fanout 3
xub_n     upx     upq     vss   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
xuc_p     upb     upx     vdd   vdd  sg13_lv_pmos  w=18u   l=0.13u  ng=6
xuc_n     upb     upx     vss   vss  sg13_lv_nmos  w=9u    l=0.13u  ng=3

* down drivers
xdi_p     dnq     qdn     vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ two thirds of the up chain
xdi_n     dnq     qdn     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xdt_n     dnt     vdd     dnq   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1
xdt_p     dnt     vss     dnq   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=1
xda_p     dn      dnt     vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4  $ sized for the former 0.15 pF switch gates
xda_n     dn      dnt     vss   vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
xdb_p     dnx     dnq     vdd   vdd  sg13_lv_pmos  w=7u    l=0.13u  ng=1
xdb_n     dnx     dnq     vss   vss  sg13_lv_nmos  w=3.5u  l=0.13u  ng=1
xdc_p     dnb     dnx     vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=4
xdc_n     dnb     dnx     vss   vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2

* ------------------------------------------------------------------------------
* wide-pulse flag
* ------------------------------------------------------------------------------
* The ramp is precharged while neither output is asserted and runs down
* through Rw while either one is. The detector trips at a fixed share of the
* supply, so the threshold follows Rw and Cw alone, about 1 ns.
xany_pa   anyn    upq     vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  $ under 1 fF on the driver nodes, which set the pulse widths
xany_pb   anyn    dnq     vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
xany_na   anyn    upq     aa    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xany_nb   aa      dnq     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xanb_p    anyb    anyn    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xanb_n    anyb    anyn    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xany_p    any     anyb    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ 30 fF of ramp switch gates
xany_n    any     anyb    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xrmp_p    ramp    any     vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ recharges Cw within 100 ps
xrmp_n    ramp    any     rw    vss  sg13_lv_nmos  w=16u   l=0.13u  ng=2  $ under 5 % of Rw, so the corner spread stays with Rw
xrw       rw      vss     vss        rppd          w=0.5u  l=13.8u  b=0   $ Rw, 1.04 ns threshold at typical

* Cw is a gate capacitor and not cap_cmim. The oxide holds within a few
* percent over corners while cap_cmim moves 10 % with rppd, and the two
* together would put the slow and fast thresholds outside 0.8 to 1.3 ns.
xcw       vss     ramp    vss   vss  sg13_lv_nmos  w=4u    l=2u     ng=2  $ Cw, about 100 fF in inversion

xlate_p   late    ramp    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ trips near half supply
xlate_n   late    ramp    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* flag latch, clear wins
xws_pa    wsa     late    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xws_pb    wideb   wq      wsa   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xws_na    wideb   late    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ sets on a short late pulse
xws_nb    wideb   wq      vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xwr_pa    wra     clear   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xwr_pb    wq      wideb   wra   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xwr_na    wq      clear   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xwr_nb    wq      wideb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xwo_p     wide    wideb   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ wire and one logic input
xwo_n     wide    wideb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* estimated wire load
cw_qup      qup      vss  2f
cw_qdn      qdn      vss  2f
cw_slave_up slave_up vss  2f
cw_slave_dn slave_dn vss  2f
cw_both     both     vss  2f
cw_both_d1  both_d1  vss  2f
cw_both_d2  both_d2  vss  2f
cw_both_d3  both_d3  vss  2f
cw_both_late both_late vss 2f
cw_ba       ba       vss  2f
cw_holdb    holdb    vss  2f
cw_reset    reset    vss  2f
cw_ra       ra       vss  2f
cw_rb       rb       vss  2f
cw_clearb   clearb   vss  2f
cw_ca       ca       vss  2f
cw_keep     keep     vss  2f
cw_ka       ka       vss  2f
cw_upq      upq      vss  2f
cw_upt      upt      vss  2f
cw_upx      upx      vss  2f
cw_dnq      dnq      vss  2f
cw_dnt      dnt      vss  2f
cw_dnx      dnx      vss  2f
cw_anyn     anyn     vss  2f
cw_anyb     anyb     vss  2f
cw_any      any      vss  2f
cw_aa       aa       vss  2f
cw_ramp     ramp     vss  2f
cw_rw       rw       vss  2f
cw_late     late     vss  2f
cw_wsa      wsa      vss  2f
cw_wideb    wideb    vss  2f
cw_wra      wra      vss  2f
cw_wq       wq       vss  2f

.ends pfd
