coeur-lock divider, exact count at 3.5 and 4.8 GHz and gated CML current
* ==============================================================================
* divider.sp  divider count, CML cell current and fdiv pulse
* ==============================================================================

.include ../circuits/divider.sp

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------
.param vdd      = 1.2
.param fin      = 4.8e9
.param ratio21  = 0          $ p0, 0 for ratio 20 and 1 for ratio 21
.param swing    = 0.2        $ V peak on each side, buffer output into 200 ohm
.param counting = 1          $ 1 runs the level divider, 0 the current benches
.param rsource  = 200        $ buffer load resistor, 2 mA for 0.4 V per side

* supplies
vdd       vdd       0  {vdd}
vcml      vcml      0  {vdd}
vcml_on   vcml_on   0  {vdd}

* ------------------------------------------------------------------------------
* oscillator buffer stand-in
* ------------------------------------------------------------------------------
* A sine on the buffer common mode behind the buffer's load resistance. Each
* bench gets its own copy, and the idle ones are parked at the common mode.
vbuf_p   buf_p   0  sin({vdd-swing} {swing*counting}     {fin} 0 0 0)
vbuf_n   buf_n   0  sin({vdd-swing} {swing*counting}     {fin} 0 0 180)
vpow_p   pow_p   0  sin({vdd-swing} {swing*(1-counting)} {fin} 0 0 0)
vpow_n   pow_n   0  sin({vdd-swing} {swing*(1-counting)} {fin} 0 0 180)
rbuf_p   buf_p   fi_p    {rsource}
rbuf_n   buf_n   fi_n    {rsource}
rpow_p   pow_p   gfi_p   {rsource}
rpow_n   pow_n   gfi_n   {rsource}
ron_p    pow_p   ofi_p   {rsource}
ron_n    pow_n   ofi_n   {rsource}

* ------------------------------------------------------------------------------
* divider under test
* ------------------------------------------------------------------------------
* bias block stand-in
ib_cml1   vdd  ib_cml1  50u
ib_cml2   vdd  ib_cml2  50u
ib_c2c    vdd  ib_c2c   50u

* program, align released at 1.5 ns
vp3     p3     0  0
vp2     p2     0  {vdd}
vp1     p1     0  0
vp0     p0     0  {vdd*ratio21}
valign  align  0  pwl(0 {vdd} 1.5n {vdd} 1.55n 0)

xdivider  fi_p fi_n p3 p2 p1 p0 align fdiv ib_cml1 ib_cml2 ib_c2c vdd 0 divider

* PFD input
xpfd_p  pfd_in  fdiv  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xpfd_n  pfd_in  fdiv  0    0    sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* current of the CML cells, ratio 20
* ------------------------------------------------------------------------------
* The same chain from the leaf cells with cells 1 and 2 on their own supply,
* as the level wires it, and a second pair of CML cells with lc and lp tied
* high.
ig_cml1   vdd  gib_cml1  50u
ig_cml2   vdd  gib_cml2  50u
ig_c2c    vdd  gib_c2c   50u
io_cml1   vdd  oib_cml1  50u
io_cml2   vdd  oib_cml2  50u

xgcell1  gfi_p  gfi_n  gfo1_p gfo1_n gmod2 gmod1 0  gmod3 gmod2 gib_cml1 vcml 0 div23_cml scale=2   boost=1
xgcell2  gfo1_n gfo1_p gfo2_n gfo2_p gmod3 gmod2 0  gmod4 gmod3 gib_cml2 vcml 0 div23_cml scale=0.5 boost=2
xgconv   gfo2_p gfo2_n gfo2  gib_c2c  vdd  0  cml2cmos
xgcell3  gfo2   gfo3   gmod4 gmod3 vdd align vdd 0 div23_tspc
xgcell4  gfo3   gfo4   vdd   gmod4 0   align vdd 0 div23_tspc
xgretime gmod2  gfo2   align gfdiv vdd 0 retime_tspc
cgw_fo1_p gfo1_p 0 10f
cgw_fo1_n gfo1_n 0 10f
cgw_fo2_p gfo2_p 0 10f
cgw_fo2_n gfo2_n 0 10f
cgw_fo2   gfo2   0 10f
cgw_fo3   gfo3   0 10f
cgw_mod2  gmod2  0 10f
cgw_mod3  gmod3  0 10f
cgw_mod4  gmod4  0 10f
cgw_fdiv  gfdiv  0 10f

xocell1  ofi_p  ofi_n  ofo1_p ofo1_n 0 omod1 0 vdd vdd oib_cml1 vcml_on 0 div23_cml scale=2   boost=1
xocell2  ofo1_n ofo1_p ofo2_n ofo2_p 0 omod2 0 vdd vdd oib_cml2 vcml_on 0 div23_cml scale=0.5 boost=2
cow_fo1_p ofo1_p 0 10f
cow_fo1_n ofo1_n 0 10f
cow_fo2_p ofo2_p 0 10f
cow_fo2_n ofo2_n 0 10f
cow_mod2  omod2  0 10f

* start-up kick, so the balanced CML latches leave their metastable point
.ic v(xdivider.fo1_p)=1.2 v(xdivider.fo1_n)=0.8 v(gfo1_p)=1.2 v(gfo1_n)=0.8 v(ofo1_p)=1.2 v(ofo1_n)=0.8

.option method=trap

* ------------------------------------------------------------------------------
* runs
* ------------------------------------------------------------------------------
.control
set wr_singlescale

* figures live in the constant plot, so every run can fill them
let worst = 0
let count20_f35 = 0
let count21_f35 = 0
let count20_f48 = 0
let count21_f48 = 0
let width20_f35 = 0
let width21_f35 = 0
let width20_f48 = 0
let width21_f48 = 0
let delay20_f35 = 0
let delay21_f35 = 0
let delay20_f48 = 0
let delay21_f48 = 0
let current20_f35 = 0
let current21_f35 = 0
let current20_f48 = 0
let current21_f48 = 0
alterparam counting = 1

* ------------------------------------------------------------------ exact count
* intervals between fdiv rising edges 3 to 5, in input periods, clear of the
* start-up after align; the fi to
* fdiv delay follows fdiv back through fo2 rising, fo1 rising and fi falling

* 3.5 GHz, ratio 20
alterparam fin = 3.5e9
alterparam ratio21 = 0
reset
tran 5.714e-12 2.557e-08
meas tran edge3 when v(fdiv)=0.6 rise=3
meas tran edge4 when v(fdiv)=0.6 rise=4
meas tran edge5 when v(fdiv)=0.6 rise=5
meas tran fall4 when v(fdiv)=0.6 fall=4
meas tran supply avg i(vdd) from=$&edge3 to=$&edge5
let count_a = (edge4-edge3)*3.5e9
let count_b = (edge5-edge4)*3.5e9
let count20_f35 = (edge5-edge3)*3.5e9/2
let width20_f35 = (fall4-edge4)*1e9
let current20_f35 = -supply*1e3
if abs(count_a-20) > worst
  let worst = abs(count_a-20)
end
let back = edge4-0.8e-9
meas tran fo2_edge when v(xdivider.fo2_p)=v(xdivider.fo2_n) rise=1 td=$&back
let back = fo2_edge-0.35e-9
meas tran fo1_edge when v(xdivider.fo1_p)=v(xdivider.fo1_n) rise=1 td=$&back
let back = fo1_edge-0.2e-9
meas tran fi_edge when v(fi_p)=v(fi_n) fall=1 td=$&back
let delay20_f35 = (edge4-fi_edge)*1e9
if abs(count_b-20) > worst
  let worst = abs(count_b-20)
end

* 3.5 GHz, ratio 21
alterparam fin = 3.5e9
alterparam ratio21 = 1
reset
tran 5.714e-12 2.68e-08
meas tran edge3 when v(fdiv)=0.6 rise=3
meas tran edge4 when v(fdiv)=0.6 rise=4
meas tran edge5 when v(fdiv)=0.6 rise=5
meas tran fall4 when v(fdiv)=0.6 fall=4
meas tran supply avg i(vdd) from=$&edge3 to=$&edge5
let count_a = (edge4-edge3)*3.5e9
let count_b = (edge5-edge4)*3.5e9
let count21_f35 = (edge5-edge3)*3.5e9/2
let width21_f35 = (fall4-edge4)*1e9
let current21_f35 = -supply*1e3
if abs(count_a-21) > worst
  let worst = abs(count_a-21)
end
let back = edge4-0.8e-9
meas tran fo2_edge when v(xdivider.fo2_p)=v(xdivider.fo2_n) rise=1 td=$&back
let back = fo2_edge-0.35e-9
meas tran fo1_edge when v(xdivider.fo1_p)=v(xdivider.fo1_n) rise=1 td=$&back
let back = fo1_edge-0.2e-9
meas tran fi_edge when v(fi_p)=v(fi_n) fall=1 td=$&back
let delay21_f35 = (edge4-fi_edge)*1e9
if abs(count_b-21) > worst
  let worst = abs(count_b-21)
end

* 4.8 GHz, ratio 20
alterparam fin = 4.8e9
alterparam ratio21 = 0
reset
tran 4.167e-12 1.892e-08
meas tran edge3 when v(fdiv)=0.6 rise=3
meas tran edge4 when v(fdiv)=0.6 rise=4
meas tran edge5 when v(fdiv)=0.6 rise=5
meas tran fall4 when v(fdiv)=0.6 fall=4
meas tran supply avg i(vdd) from=$&edge3 to=$&edge5
let count_a = (edge4-edge3)*4.8e9
let count_b = (edge5-edge4)*4.8e9
let count20_f48 = (edge5-edge3)*4.8e9/2
let width20_f48 = (fall4-edge4)*1e9
let current20_f48 = -supply*1e3
if abs(count_a-20) > worst
  let worst = abs(count_a-20)
end
let back = edge4-0.8e-9
meas tran fo2_edge when v(xdivider.fo2_p)=v(xdivider.fo2_n) rise=1 td=$&back
let back = fo2_edge-0.35e-9
meas tran fo1_edge when v(xdivider.fo1_p)=v(xdivider.fo1_n) rise=1 td=$&back
let back = fo1_edge-0.2e-9
meas tran fi_edge when v(fi_p)=v(fi_n) fall=1 td=$&back
let delay20_f48 = (edge4-fi_edge)*1e9
if abs(count_b-20) > worst
  let worst = abs(count_b-20)
end

* 4.8 GHz, ratio 21
alterparam fin = 4.8e9
alterparam ratio21 = 1
reset
tran 4.167e-12 1.981e-08
meas tran edge3 when v(fdiv)=0.6 rise=3
meas tran edge4 when v(fdiv)=0.6 rise=4
meas tran edge5 when v(fdiv)=0.6 rise=5
meas tran fall4 when v(fdiv)=0.6 fall=4
meas tran supply avg i(vdd) from=$&edge3 to=$&edge5
let count_a = (edge4-edge3)*4.8e9
let count_b = (edge5-edge4)*4.8e9
let count21_f48 = (edge5-edge3)*4.8e9/2
let width21_f48 = (fall4-edge4)*1e9
let current21_f48 = -supply*1e3
if abs(count_a-21) > worst
  let worst = abs(count_a-21)
end
let back = edge4-0.8e-9
meas tran fo2_edge when v(xdivider.fo2_p)=v(xdivider.fo2_n) rise=1 td=$&back
let back = fo2_edge-0.35e-9
meas tran fo1_edge when v(xdivider.fo1_p)=v(xdivider.fo1_n) rise=1 td=$&back
let back = fo1_edge-0.2e-9
meas tran fi_edge when v(fi_p)=v(fi_n) fall=1 td=$&back
let delay21_f48 = (edge4-fi_edge)*1e9
if abs(count_b-21) > worst
  let worst = abs(count_b-21)
end

* ------------------------------------------------------------------ cell current
* ratio 20 at 4.0 GHz, gated chain and held-on pair, over two division
* periods after the align release
alterparam counting = 0
alterparam fin = 4.0e9
alterparam ratio21 = 0
reset
tran 5p 19n
meas tran gate_current avg i(vcml) from=9n to=19n
meas tran held_current avg i(vcml_on) from=9n to=19n
meas tran power_edge2 when v(gfdiv)=0.6 rise=2
meas tran power_edge3 when v(gfdiv)=0.6 rise=3
let count20_f40 = (power_edge3-power_edge2)*4.0e9
let i_cml_ma = -gate_current*1e3
let i_cml_on_ma = -held_current*1e3
let saving_pct = 100*(1-i_cml_ma/i_cml_on_ma)

* ------------------------------------------------------------------ figures
echo count20_f35 = $&count20_f35
echo count21_f35 = $&count21_f35
echo count20_f48 = $&count20_f48
echo count21_f48 = $&count21_f48
echo count20_f40 = $&count20_f40
echo count_error = $&worst
echo fdiv_width20_f35_ns = $&width20_f35
echo fdiv_width21_f35_ns = $&width21_f35
echo fdiv_width20_f48_ns = $&width20_f48
echo fdiv_width21_f48_ns = $&width21_f48
echo delay20_f35_ns = $&delay20_f35
echo delay21_f35_ns = $&delay21_f35
echo delay20_f48_ns = $&delay20_f48
echo delay21_f48_ns = $&delay21_f48
echo i_divider20_f35_ma = $&current20_f35
echo i_divider21_f35_ma = $&current21_f35
echo i_divider20_f48_ma = $&current20_f48
echo i_divider21_f48_ma = $&current21_f48
echo i_cml_ma = $&i_cml_ma
echo i_cml_on_ma = $&i_cml_on_ma
echo saving_pct = $&saving_pct
.endc

.end
