pump bench: PFD, charge pump and loop filter
* ==============================================================================
* pump.sp  PFD and charge pump testbench
* ==============================================================================

.include ../circuits/pfd.sp
.include ../circuits/cp.sp
.include ../circuits/loop_filter.sp
.include ../circuits/ref_div2.sp

.param vdd=1.2
.csparam vddc={vdd}

* ------------------------------------------------------------------------------
* static pump for the current tables
* ------------------------------------------------------------------------------
vdd_dc    vdd_dc  0       {vdd}
iref_dc   vdd_dc  iref_dc 50u
vmid_dc   vmids   0       0.6
rmid_dc   vmids   vmid_dc 10k
vup_dc    ups     0       0
vupb_dc   upbs    0       {vdd}
vdn_dc    dns     0       0
vdnb_dc   dnbs    0       {vdd}
rup_dc    ups     up_dc   100
rupb_dc   upbs    upb_dc  100
rdn_dc    dns     dn_dc   100
rdnb_dc   dnbs    dnb_dc  100
vt0_dc    t0_dc   0       0
vt1_dc    t1_dc   0       0
vt2_dc    t2_dc   0       0
vhold_dc  hold_dc 0       0
vout_dc   out_dc  0       0.6
vc1_dc    c1_dc   out_dc  0
xcp_dc    up_dc upb_dc dn_dc dnb_dc t2_dc t1_dc t0_dc hold_dc iref_dc vmid_dc out_dc c1_dc vdd_dc 0 cp

* ------------------------------------------------------------------------------
* idle pump and filter for the capacitance on out
* ------------------------------------------------------------------------------
* A second filter without a pump, driven from the same level, takes the R1-C1
* and R3-C3 branches out of the reading. C2 is read from that filter at 10 GHz,
* where both branches are open.
iref_ac   vdd_dc  iref_ac 50u
vout_ac   out_ac  0       dc 0.6 ac 1
xcp_ac    0 vdd_dc 0 vdd_dc t2 t1 t0 hold_dc iref_ac vmid_dc out_ac c1_ac vdd_dc 0 cp
xlf_ac    out_ac c1_ac vctrl_ac 0 loop_filter
xvar_ac   vctrl_ac 0 cap_cmim w=11.55u l=11.55u
cw_out_ac out_ac  0       10f
vfil_ac   fil_ac  0       dc 0.6 ac 1
xlf_fil   fil_ac c1_fil vctrl_fil 0 loop_filter
xvar_fil  vctrl_fil 0 cap_cmim w=11.55u l=11.55u

* ------------------------------------------------------------------------------
* detector, pump and filter in hold, then aligned edges
* ------------------------------------------------------------------------------
* Hold is asserted from the start with the filter at 0 V and released just
* after a reference edge, as the controller does.
vdd_pfd   vdd_pfds 0      {vdd}
rdd_pfd   vdd_pfds vdd_pfd 0.5
vdd_cp    vdd_cps 0       {vdd}
rdd_cp    vdd_cps vdd_cp  0.5
vdd_hi    vdd_his 0       {vdd}
rdd_hi    vdd_his vdd_hi  0.5
vref      refs    0       pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
vdiv      divs    0       pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
rref      refs    ref     100
rdiv      divs    div     100
vhold     holds   0       pwl(0 {vdd} 161.2n {vdd} 161.23n 0)
rhold     holds   hold    100
vclear    clears  0       0
rclear    clears  clear   1k
vdd_ref   vdd_ref 0       {vdd}
iref      vdd_ref iref    50u
vmid      vmids2  0       0.6
rmid      vmids2  vmid    10k
* trim code 4
vt2       t2      0       {vdd}
vt1       t1      0       0
vt0       t0      0       0
xpfd      ref div hold clear up upb dn dnb wide vdd_pfd 0 pfd
xcp       up upb dn dnb t2 t1 t0 hold iref vmid out c1 vdd_cp 0 cp
vsense    out     out_f   0
xlf       out_f c1 vctrl 0 loop_filter
xvaractor vctrl 0 cap_cmim w=11.55u l=11.55u  $ varactor control node
xdiv2     ref clk100 vdd_pfd 0 ref_div2

* same again, starting from the supply
xpfd_hi   ref div hold clear up_hi upb_hi dn_hi dnb_hi wide_hi vdd_pfd 0 pfd
xcp_hi    up_hi upb_hi dn_hi dnb_hi t2 t1 t0 hold iref_hi vmid out_hi c1_hi vdd_hi 0 cp
iref_hi   vdd_ref iref_hi 50u
xlf_hi    out_hi c1_hi vctrl_hi 0 loop_filter
xvar_hi   vctrl_hi 0 cap_cmim w=11.55u l=11.55u

.ic v(out)=0 v(out_f)=0 v(c1)=0 v(vctrl)=0 v(out_hi)={vdd} v(c1_hi)={vdd} v(vctrl_hi)={vdd}

* estimated wire load between blocks
cw_up     up      0  10f
cw_upb    upb     0  10f
cw_dn     dn      0  10f
cw_dnb    dnb     0  10f
cw_out    out     0  10f
cw_c1     c1      0  10f
cw_vctrl  vctrl   0  10f
cw_clk100 clk100  0  10f
cw_up_hi  up_hi   0  10f
cw_upb_hi upb_hi  0  10f
cw_dn_hi  dn_hi   0  10f
cw_dnb_hi dnb_hi  0  10f
cw_out_hi out_hi  0  10f
cw_c1_hi  c1_hi   0  10f
cw_clear  clear   0  10f
cw_wide   wide    0  10f
cw_wideh  wide_hi 0  10f
cload     clk100  0  20f  $ controller clock input

* ------------------------------------------------------------------------------
* transient measures
* ------------------------------------------------------------------------------
* Trap stalls at a reference edge in hold with the default tolerances, so
* vntol and abstol are eased tenfold.
.option method=trap abstol=1e-11 vntol=1e-5 chgtol=1e-15

.control
set wr_singlescale
set wr_vecnames

* current tables, up then down for every code
let code = 0
while code lt 8
  let level0 = (code - 2 * floor(code / 2)) * vddc
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * vddc
  let level2 = floor(code / 4) * vddc
  alter vt0_dc dc = $&level0
  alter vt1_dc dc = $&level1
  alter vt2_dc dc = $&level2
  alter vup_dc dc = $&vddc
  alter vupb_dc dc = 0
  dc vout_dc 0 $&vddc 0.05
  alter vup_dc dc = 0
  alter vupb_dc dc = $&vddc
  alter vdn_dc dc = $&vddc
  alter vdnb_dc dc = 0
  dc vout_dc 0 $&vddc 0.05
  alter vdn_dc dc = 0
  alter vdnb_dc dc = $&vddc
  let code = code + 1
end

* table against the pump output
setplot dc16
let out = dc16.v(out_dc)
let up0 = dc1.i(vout_dc) * 1e3
let dn0 = -dc2.i(vout_dc) * 1e3
let up1 = dc3.i(vout_dc) * 1e3
let dn1 = -dc4.i(vout_dc) * 1e3
let up2 = dc5.i(vout_dc) * 1e3
let dn2 = -dc6.i(vout_dc) * 1e3
let up3 = dc7.i(vout_dc) * 1e3
let dn3 = -dc8.i(vout_dc) * 1e3
let up4 = dc9.i(vout_dc) * 1e3
let dn4 = -dc10.i(vout_dc) * 1e3
let up5 = dc11.i(vout_dc) * 1e3
let dn5 = -dc12.i(vout_dc) * 1e3
let up6 = dc13.i(vout_dc) * 1e3
let dn6 = -dc14.i(vout_dc) * 1e3
let up7 = dc15.i(vout_dc) * 1e3
let dn7 = -dc16.i(vout_dc) * 1e3
wrdata icp_table.txt up0 dn0 up1 dn1 up2 dn2 up3 dn3 up4 dn4 up5 dn5 up6 dn6 up7 dn7

* codes at 0.6 V, point 12 of the sweep
let icp_code0_ma = (up0[12] + dn0[12]) / 2
let icp_code1_ma = (up1[12] + dn1[12]) / 2
let icp_code2_ma = (up2[12] + dn2[12]) / 2
let icp_code3_ma = (up3[12] + dn3[12]) / 2
let icp_code4_ma = (up4[12] + dn4[12]) / 2
let icp_code5_ma = (up5[12] + dn5[12]) / 2
let icp_code6_ma = (up6[12] + dn6[12]) / 2
let icp_code7_ma = (up7[12] + dn7[12]) / 2
let icp_up_ma = up4[12]
let icp_dn_ma = dn4[12]
print icp_up_ma icp_dn_ma

* top code, the lesser half over the lock range 0.45 to 0.75 V, points 9 to 15
let icp_top_up_ma = vecmin(up7[9,15])
let icp_top_dn_ma = vecmin(dn7[9,15])
let icp_top_ma = icp_top_up_ma
if icp_top_dn_ma lt icp_top_ma
  let icp_top_ma = icp_top_dn_ma
end
print icp_top_up_ma icp_top_dn_ma icp_top_ma
print icp_code0_ma icp_code1_ma icp_code2_ma icp_code3_ma icp_code4_ma icp_code5_ma icp_code6_ma icp_code7_ma

* trim steps at 0.6 V, as a share of the lower code
let codes = vector(8)
let codes[0] = icp_code0_ma
let codes[1] = icp_code1_ma
let codes[2] = icp_code2_ma
let codes[3] = icp_code3_ma
let codes[4] = icp_code4_ma
let codes[5] = icp_code5_ma
let codes[6] = icp_code6_ma
let codes[7] = icp_code7_ma
let steps = (codes[1,7] - codes[0,6]) / codes[0,6] * 100
let trim_step_min_pct = vecmin(steps)
let trim_step_max_pct = vecmax(steps)
print trim_step_min_pct trim_step_max_pct

* a few points of the table at code 4
let icp_up_out0_ma = up4[0]
let icp_dn_out0_ma = dn4[0]
let icp_up_out0p15_ma = up4[3]
let icp_dn_out0p15_ma = dn4[3]
let icp_up_out1p0_ma = up4[20]
let icp_dn_out1p0_ma = dn4[20]
let icp_up_out1p2_ma = up4[length(up4) - 1]
let icp_dn_out1p2_ma = dn4[length(dn4) - 1]
print icp_up_out0_ma icp_dn_out0_ma icp_up_out0p15_ma icp_dn_out0p15_ma
print icp_up_out1p0_ma icp_dn_out1p0_ma icp_up_out1p2_ma icp_dn_out1p2_ma

* mismatch from 0.15 to 1.0 V, points 3 to 20, every code
let mis0 = vecmax(abs(up0[3,20] - dn0[3,20]) / (up0[3,20] + dn0[3,20]) * 200)
let mis1 = vecmax(abs(up1[3,20] - dn1[3,20]) / (up1[3,20] + dn1[3,20]) * 200)
let mis2 = vecmax(abs(up2[3,20] - dn2[3,20]) / (up2[3,20] + dn2[3,20]) * 200)
let mis3 = vecmax(abs(up3[3,20] - dn3[3,20]) / (up3[3,20] + dn3[3,20]) * 200)
let mis4 = vecmax(abs(up4[3,20] - dn4[3,20]) / (up4[3,20] + dn4[3,20]) * 200)
let mis5 = vecmax(abs(up5[3,20] - dn5[3,20]) / (up5[3,20] + dn5[3,20]) * 200)
let mis6 = vecmax(abs(up6[3,20] - dn6[3,20]) / (up6[3,20] + dn6[3,20]) * 200)
let mis7 = vecmax(abs(up7[3,20] - dn7[3,20]) / (up7[3,20] + dn7[3,20]) * 200)
let mismatch_pct = mis0
if mis1 gt mismatch_pct
  let mismatch_pct = mis1
end
if mis2 gt mismatch_pct
  let mismatch_pct = mis2
end
if mis3 gt mismatch_pct
  let mismatch_pct = mis3
end
if mis4 gt mismatch_pct
  let mismatch_pct = mis4
end
if mis5 gt mismatch_pct
  let mismatch_pct = mis5
end
if mis6 gt mismatch_pct
  let mismatch_pct = mis6
end
if mis7 gt mismatch_pct
  let mismatch_pct = mis7
end
print mismatch_pct

* constant capacitance on out with C2, largest over out 0.35 to 0.85 V
setplot const
let out_cap_max_pf = 0
foreach level 0.35 0.45 0.55 0.65 0.75 0.85
  alter vout_ac dc = $level
  alter vfil_ac dc = $level
  ac lin 1 100meg 100meg
  let shunt = imag(i(vfil_ac) - i(vout_ac))
  set low = $curplot
  ac lin 1 10g 10g
  let plate = -imag(i(vfil_ac))
  set high = $curplot
  setplot const
  let cap_pf = ({$low}.shunt / (2 * pi * 100e6) + {$high}.plate / (2 * pi * 10e9)) * 1e12
  if cap_pf gt out_cap_max_pf
    let out_cap_max_pf = cap_pf
  end
  destroy $low
  destroy $high
end
print out_cap_max_pf

* hold, reset delay and supply
tran 20p 200n
let half = vddc / 2
meas tran preset_lo  find v(c1)    at=160n
meas tran preset_hi  find v(c1_hi) at=160n
meas tran first_up   trig v(up) val=$&half rise=1 td=161.2n targ v(up) val=$&half fall=1 td=161.2n
meas tran width_up   trig v(up) val=$&half rise=1 td=185n   targ v(up) val=$&half fall=1 td=185n
meas tran width_dn   trig v(dn) val=$&half rise=1 td=185n   targ v(dn) val=$&half fall=1 td=185n
meas tran offset     avg i(vsense)   from=164n to=194n
meas tran i_cp_hold  avg i(vdd_cp)   from=130n to=160n
meas tran i_cp_run   avg i(vdd_cp)   from=164n to=194n
meas tran i_pfd_run  avg i(vdd_pfd)  from=164n to=194n
meas tran clk_mean   avg v(clk100)   from=99n  to=199n

* settling is the last time in hold that out or C1 is more than 10 mV from vmid
let inhold = time lt 160e-9
let away_lo = (abs(v(out) - 0.6) gt 0.01) + (abs(v(c1) - 0.6) gt 0.01)
let away_hi = (abs(v(out_hi) - 0.6) gt 0.01) + (abs(v(c1_hi) - 0.6) gt 0.01)
let hold_settle_lo_ns = vecmax(time * inhold * (away_lo gt 0)) * 1e9
let hold_settle_hi_ns = vecmax(time * inhold * (away_hi gt 0)) * 1e9
let hold_settle_ns = (hold_settle_lo_ns + hold_settle_hi_ns + abs(hold_settle_lo_ns - hold_settle_hi_ns)) / 2
let hold_error_lo_mv = (preset_lo - 0.6) * 1e3
let hold_error_hi_mv = (preset_hi - 0.6) * 1e3
print hold_settle_lo_ns hold_settle_hi_ns hold_settle_ns hold_error_lo_mv hold_error_hi_mv

let reset_delay_ps = (width_up + width_dn) / 2 * 1e12
let reset_up_ps = width_up * 1e12
let reset_dn_ps = width_dn * 1e12
let first_pulse_ps = first_up * 1e12
let offset_ua = offset * 1e6
print reset_delay_ps reset_up_ps reset_dn_ps first_pulse_ps offset_ua

let i_pump_ma = -i_cp_run * 1e3
let i_pump_hold_ma = -i_cp_hold * 1e3
let i_pfd_div2_ma = -i_pfd_run * 1e3
let clk100_duty_pct = clk_mean / vddc * 100
print i_pump_ma i_pump_hold_ma i_pfd_div2_ma clk100_duty_pct
.endc

.end
