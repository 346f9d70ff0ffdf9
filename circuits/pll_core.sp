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

.subckt pll_core vdd vss ref_in out_p out_n band3 band2 band1 band0 p3 p2 p1 p0
+ trim2 trim1 trim0 hold align fdiv clk100

* ------------------------------------------------------------------ bias
xbias    iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd vss bias

* ------------------------------------------------------------------ oscillator and divider
xvco     vctrl band3 band2 band1 band0 out_p out_n ibias_vco ibias_buf vdd vss vco
xdivider out_p out_n p3 p2 p1 p0 align fdiv ibias_cml1 ibias_cml2 ibias_c2c vdd vss divider

* ------------------------------------------------------------------ phase detector, pump and filter
xpfd     ref_in fdiv hold up upb dn dnb vdd vss pfd
xcp      up upb dn dnb trim2 trim1 trim0 hold iref_cp vmid out c1 vdd vss cp
xfilter  out c1 vctrl vss loop_filter

* ------------------------------------------------------------------ controller clock
xrefdiv  ref_in clk100 vdd vss ref_div2

* ------------------------------------------------------------------ estimated wire load
cw_iref_cp    iref_cp    vss 10f
cw_ibias_vco  ibias_vco  vss 10f
cw_ibias_buf  ibias_buf  vss 10f
cw_ibias_cml1 ibias_cml1 vss 10f
cw_ibias_cml2 ibias_cml2 vss 10f
cw_ibias_c2c  ibias_c2c  vss 10f
cw_vmid       vmid       vss 10f
cw_vctrl      vctrl      vss 10f
cw_out        out        vss 10f
cw_c1         c1         vss 10f
cw_up         up         vss 10f
cw_upb        upb        vss 10f
cw_dn         dn         vss 10f
cw_dnb        dnb        vss 10f
cw_fdiv       fdiv       vss 10f
cw_ref_in     ref_in     vss 10f
cw_clk100     clk100     vss 10f
cw_out_p      out_p      vss 10f
cw_out_n      out_n      vss 10f

.ends pll_core
