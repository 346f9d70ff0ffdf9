coeur-lock divider start from the operating point, clocked by the oscillator with the real bias
* ==============================================================================
* divider_start.sp  divider start-up behind the oscillator and bias
* ==============================================================================

.include ../circuits/vco.sp
.include ../circuits/divider.sp
.include ../circuits/bias.sp
.include ../circuits/loop_filter.sp

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------
.param vdd   = 1.2
.param vhold = 0.6        $ V, pump output held, vctrl settles to it
.param band2 = 1          $ band code bits 2 and 0, 5 or 0
.param band0 = 1
.param p0    = 0          $ 0 for ratio 20 and 1 for ratio 21

vdd       vdd    0  {vdd}

* ------------------------------------------------------------------------------
* bias, oscillator, filter and divider as pll_core joins them
* ------------------------------------------------------------------------------
xbias     iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd 0 bias
xvco      vctrl b3 b2 b1 b0 out_p out_n ibias_vco ibias_buf vdd 0 vco
xdivider  out_p out_n p3 p2 p1 p0 align fdiv fo2 ibias_cml1 ibias_cml2 ibias_c2c vdd 0 divider
xfilter   out c1 vctrl 0 loop_filter

* pump reference diode
xload_cp  iref_cp iref_cp 0 0 sg13_lv_nmos  w=20u  l=4u  ng=4

* The pump output is held, so vctrl stands where the loop would hold it.
vhold     out    0  {vhold}

* band and program
vb3       b3     0  0
vb2       b2     0  {vdd*band2}
vb1       b1     0  0
vb0       b0     0  {vdd*band0}
vp3       p3     0  0
vp2       p2     0  {vdd}
vp1       p1     0  0
vp0       p0     0  {vdd*p0}
valign    align  0  pwl(0 {vdd} 1.5n {vdd} 1.55n 0)

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
cl_out_p  out_p  0  100f
cl_out_n  out_n  0  100f
xpfd_p    pfd    fdiv  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  $ the PFD's fdiv gates
xpfd_n    pfd    fdiv  0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xcount_p  count  fo2   vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  $ the search counter's fo2 gates
xcount_n  count  fo2   0    0    sg13_lv_nmos  w=2u    l=0.13u

* estimated wire load between blocks
cw_iref_cp    iref_cp    0  10f
cw_ibias_vco  ibias_vco  0  10f
cw_ibias_buf  ibias_buf  0  10f
cw_ibias_cml1 ibias_cml1 0  10f
cw_ibias_cml2 ibias_cml2 0  10f
cw_ibias_c2c  ibias_c2c  0  10f
cw_vmid       vmid       0  10f
cw_vctrl      vctrl      0  10f
cw_fdiv       fdiv       0  20f

* The oscillator is kicked 32 mV apart about the tank's common mode, 0.2 V
* under vdd behind the centre-tap resistor, so that it starts. The divider
* gets no kick and starts from its own operating point.
.ic v(xvco.tank_p)={vdd-0.2+0.016} v(xvco.tank_n)={vdd-0.2-0.016}

.option method=trap

* ------------------------------------------------------------------------------
* runs
* ------------------------------------------------------------------------------
* band 5 at 0.6 V with ratio 20, band 0 at 0.85 V with ratio 21
.control
set wr_singlescale

alterparam vhold = 0.6
alterparam band2 = 1
alterparam band0 = 1
alterparam p0 = 0
reset
tran 5p 32n
let clock = v(out_p) - v(out_n)
let cell1 = v(xdivider.fo1_p) - v(xdivider.fo1_n)
let cell2 = v(xdivider.fo2_p) - v(xdivider.fo2_n)
wrdata start_20.txt clock v(fdiv) v(fo2)
meas tran cell1_pp20 pp cell1 from=20n to=32n
meas tran cell2_pp20 pp cell2 from=20n to=32n

alterparam vhold = 0.85
alterparam band2 = 0
alterparam band0 = 0
alterparam p0 = 1
reset
tran 5p 32n
let clock = v(out_p) - v(out_n)
let cell1 = v(xdivider.fo1_p) - v(xdivider.fo1_n)
let cell2 = v(xdivider.fo2_p) - v(xdivider.fo2_n)
wrdata start_21.txt clock v(fdiv) v(fo2)
meas tran cell1_pp21 pp cell1 from=20n to=32n
meas tran cell2_pp21 pp cell2 from=20n to=32n
.endc

.end
