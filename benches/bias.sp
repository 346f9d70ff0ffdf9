bias bench: output currents, vmid and start-up
* ==============================================================================
* bias.sp  bias block testbench
* ==============================================================================

.include ../circuits/bias.sp

.param vdd=1.2

* ------------------------------------------------------------------------------
* bias under test, supply ramps over 1 us in the transient
* ------------------------------------------------------------------------------
vdd       vdd     0  dc {vdd} pwl(0 0 1u {vdd})
xbias     cp vco buf cml1 cml2 c2c vmid vdd 0 bias

* consumer diodes, one sense source each
vs_cp     cp      cp_d    0
vs_vco    vco     vco_d   0
vs_buf    buf     buf_d   0
vs_cml1   cml1    cml1_r  0
vs_cml2   cml2    cml2_r  0
vs_c2c    c2c     c2c_d   0
xd_cp     cp_d    cp_d    0  0  sg13_lv_nmos  w=20u   l=4u     ng=4
xd_vco    vco_d   vco_d   0  0  sg13_lv_nmos  w=2.4u  l=0.5u   ng=2
xd_buf    buf_d   buf_d   0  0  sg13_lv_nmos  w=5.6u  l=0.5u   ng=4
xr_cml1   cml1_r  cml1_d  0     rppd          w=1u    l=25u    b=0   $ the cell lifts its pin by 6.6 kohm
xd_cml1   cml1_d  cml1_d  0  0  sg13_lv_nmos  w=4u    l=0.26u  ng=2
xr_cml2   cml2_r  cml2_d  0     rppd          w=1u    l=25u    b=0
xd_cml2   cml2_d  cml2_d  0  0  sg13_lv_nmos  w=4u    l=0.26u  ng=2
xd_c2c    c2c_d   c2c_d   0  0  sg13_lv_nmos  w=2u    l=0.26u  ng=1
cvmid     vmid    0       10f

* estimated wire load between blocks
cw_cp     cp      0  10f
cw_vco    vco     0  10f
cw_buf    buf     0  10f
cw_cml1   cml1    0  10f
cw_cml2   cml2    0  10f
cw_c2c    c2c     0  10f

* ------------------------------------------------------------------------------
* R1 at this corner, from a test current through a copy of it
* ------------------------------------------------------------------------------
itest     0       rtest   1m
xrtest    rtest   0       0  rppd  w=1u  l=13.36u  b=0

.option method=trap

.control
op
let i_cp_ua = i(vs_cp) * 1e6
let i_vco_ua = i(vs_vco) * 1e6
let i_buf_ua = i(vs_buf) * 1e6
let i_cml1_ua = i(vs_cml1) * 1e6
let i_cml2_ua = i(vs_cml2) * 1e6
let i_c2c_ua = i(vs_c2c) * 1e6
let vmid_v = v(vmid)
let i_bias_ua = -i(vdd) * 1e6
let r1_ohm = v(rtest) / 1m
let icp_r1_v = i(vs_cp) * r1_ohm
print i_cp_ua i_vco_ua i_buf_ua i_cml1_ua i_cml2_ua i_c2c_ua vmid_v i_bias_ua r1_ohm icp_r1_v

* start-up, every output at 90 % of its operating point 1 us after the ramp
tran 2n 2.2u
meas tran cp_up   find i(vs_cp)   at=2u
meas tran vco_up  find i(vs_vco)  at=2u
meas tran buf_up  find i(vs_buf)  at=2u
meas tran cml1_up find i(vs_cml1) at=2u
meas tran cml2_up find i(vs_cml2) at=2u
meas tran c2c_up  find i(vs_c2c)  at=2u
let startup_ok = 1
if cp_up lt 0.9e-6 * op1.i_cp_ua
  let startup_ok = 0
end
if vco_up lt 0.9e-6 * op1.i_vco_ua
  let startup_ok = 0
end
if buf_up lt 0.9e-6 * op1.i_buf_ua
  let startup_ok = 0
end
if cml1_up lt 0.9e-6 * op1.i_cml1_ua
  let startup_ok = 0
end
if cml2_up lt 0.9e-6 * op1.i_cml2_ua
  let startup_ok = 0
end
if c2c_up lt 0.9e-6 * op1.i_c2c_ua
  let startup_ok = 0
end

* an operating point with the core off would pass the test above
if op1.i_cp_ua lt 25
  let startup_ok = 0
end
if op1.i_c2c_ua lt 25
  let startup_ok = 0
end
print startup_ok
.endc

.end
