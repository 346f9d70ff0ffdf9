* ==============================================================================
* pll_core.sp  analog core of the PLL, all blocks joined
* ==============================================================================

.include vco.sp
.include divider.sp
.include pfd.sp
.include cp.sp
.include loop_filter.sp
.include bias.sp
.include ref_div2.sp
.include release_tspc.sp
.include search_counter.sp

* hold_in and align_in are the controller's levels. release_tspc passes them on
* a reference edge, and the released hold and align drive the PFD, the pump
* and the divider.
.subckt pll_core vdd vss ref_in out_p out_n band3 band2 band1 band0 p3 p2 p1 p0
+ trim2 trim1 trim0 hold_in align_in count_enable count_clear
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ wide fdiv clk100

* ------------------------------------------------------------------ bias
xbias    iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd vss bias

* ------------------------------------------------------------------ oscillator and divider
xvco     vctrl band3 band2 band1 band0 out_p out_n ibias_vco ibias_buf vdd vss vco
xdivider out_p out_n p3 p2 p1 p0 align fdiv fo2 ibias_cml1 ibias_cml2 ibias_c2c vdd vss divider

* ------------------------------------------------------------------ release, phase detector, pump and filter
xrelease ref_in hold_in align_in hold align vdd vss release_tspc
xpfd     ref_in fdiv hold count_clear up upb dn dnb wide vdd vss pfd
xcp      up upb dn dnb trim2 trim1 trim0 hold iref_cp vmid out c1 vdd vss cp
xfilter  out c1 vctrl vss loop_filter

* ------------------------------------------------------------------ controller clock and search counter
xrefdiv  ref_in clk100 vdd vss ref_div2
xcounter fo2 count_enable count_clear count10 count9 count8 count7 count6 count5
+        count4 count3 count2 count1 count0 vdd vss search_counter

* ------------------------------------------------------------------ estimated wire load
* fo2 carries its 10 fF inside the divider level.
cw_iref_cp      iref_cp      vss 10f
cw_ibias_vco    ibias_vco    vss 10f
cw_ibias_buf    ibias_buf    vss 10f
cw_ibias_cml1   ibias_cml1   vss 10f
cw_ibias_cml2   ibias_cml2   vss 10f
cw_ibias_c2c    ibias_c2c    vss 10f
cw_vmid         vmid         vss 10f
cw_vctrl        vctrl        vss 10f
cw_out          out          vss 10f
cw_c1           c1           vss 10f
cw_up           up           vss 10f
cw_upb          upb          vss 10f
cw_dn           dn           vss 10f
cw_dnb          dnb          vss 10f
cw_fdiv         fdiv         vss 10f
cw_ref_in       ref_in       vss 10f
cw_clk100       clk100       vss 10f
cw_out_p        out_p        vss 10f
cw_out_n        out_n        vss 10f
cw_hold_in      hold_in      vss 10f
cw_align_in     align_in     vss 10f
cw_hold         hold         vss 10f
cw_align        align        vss 10f
cw_wide         wide         vss 10f
cw_count_enable count_enable vss 10f
cw_count_clear  count_clear  vss 10f
cw_count10      count10      vss 10f
cw_count9       count9       vss 10f
cw_count8       count8       vss 10f
cw_count7       count7       vss 10f
cw_count6       count6       vss 10f
cw_count5       count5       vss 10f
cw_count4       count4       vss 10f
cw_count3       count3       vss 10f
cw_count2       count2       vss 10f
cw_count1       count1       vss 10f
cw_count0       count0       vss 10f

.ends pll_core
