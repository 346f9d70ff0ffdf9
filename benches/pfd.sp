coeur-lock PFD, divider lead sweep with a pulsed divider output
* ==============================================================================
* pfd.sp  PFD lead sweep and spurious pulse count
* ==============================================================================

.include ../circuits/pfd.sp

.param vdd=1.2
.csparam vddc={vdd}

* ------------------------------------------------------------------------------
* detector under test
* ------------------------------------------------------------------------------
* ref is a 50 % square, div a pulse of about one fo2 period. Hold is
* released just after the first reference edge, as the controller does.
* div repeats only every 10 ns so that exactly one of its edges falls in
* each run.
vdd_pfd   vdd_s    0        {vdd}
rdd_pfd   vdd_s    vdd      0.5
vref      refs     0        pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
rref      refs     ref      50
vdiv      divs     0        pulse(0 {vdd} 6n 30p 30p 0.97n 10n)
rdiv      divs     div      200
vhold     holds    0        pwl(0 {vdd} 1.2n {vdd} 1.23n 0)
rhold     holds    hold     100
vclear    clears   0        pwl(0 {vdd} 1.0n {vdd} 1.03n 0 9.0n 0 9.03n {vdd} 9.5n {vdd} 9.53n 0)
rclear    clears   clear    200

xpfd      ref div hold clear up upb dn dnb wide vdd 0 pfd

* controller input on the flag
xwide_p   wide_in  wide  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xwide_n   wide_in  wide  0    0    sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* pump input buffers as load
* ------------------------------------------------------------------------------
* Each output drives one buffer of the pump. The 0.2 pF stands for the gate
* driver behind it.
vdd_load  vdd_load 0        {vdd}
xbu_p     up_buf   upb  vdd_load  vdd_load  sg13_lv_pmos  w=16u  l=0.13u  ng=2  $ as in the pump
xbu_n     up_buf   upb  0         0         sg13_lv_nmos  w=8u   l=0.13u  ng=1
xbub_p    upb_buf  up   vdd_load  vdd_load  sg13_lv_pmos  w=16u  l=0.13u  ng=2
xbub_n    upb_buf  up   0         0         sg13_lv_nmos  w=8u   l=0.13u  ng=1
xbd_p     dn_buf   dnb  vdd_load  vdd_load  sg13_lv_pmos  w=16u  l=0.13u  ng=2
xbd_n     dn_buf   dnb  0         0         sg13_lv_nmos  w=8u   l=0.13u  ng=1
xbdb_p    dnb_buf  dn   vdd_load  vdd_load  sg13_lv_pmos  w=16u  l=0.13u  ng=2
xbdb_n    dnb_buf  dn   0         0         sg13_lv_nmos  w=8u   l=0.13u  ng=1
cdrv_up   up_buf   0    200f
cdrv_upb  upb_buf  0    200f
cdrv_dn   dn_buf   0    200f
cdrv_dnb  dnb_buf  0    200f

* estimated wire load between blocks
cw_ref    ref      0  10f
cw_div    div      0  10f
cw_hold   hold     0  10f
cw_up     up       0  10f
cw_upb    upb      0  10f
cw_dn     dn       0  10f
cw_dnb    dnb      0  10f
cw_clear  clear    0  10f
cw_wide   wide     0  10f

.option method=trap

* ------------------------------------------------------------------------------
* wide flag, then the sweep
* ------------------------------------------------------------------------------
* clear is high until 1 ns and again from 9.0 to 9.5 ns. An up pulse of 0.8 ns
* must leave the flag low and one of 1.3 ns must set it by 8.9 ns, and the
* same for dn. The flag must be low again at 10.7 ns, before the next
* reference edge. The test widths are taken at the outputs, so the lead is the
* width less the reset delay of this corner, and a case whose width misses by
* more than 50 ps counts as an error. The threshold is found by bisection on
* the lead, to 9 ps, for up and for dn.
*
* Every case of the sweep runs one reference period after hold is released.
* Each output and its complement must be asserted exactly once between 3.5 and
* 9.5 ns, around the reference edge at 6 ns, for |lead| plus the reset delay
* on the leading side and the reset delay alone on the other (50 ps
* tolerance), and must be back within 10 % of its rail at the end of the
* window. Nothing may be asserted between the release of hold and the window.
.control
let step = 1p
let half = vddc / 2
let margin = vddc / 10

* reset delay, skew and power at aligned edges
set vddv = "$&vddc"
alter @vdiv[pulse] = [ 0 $vddv 6n 30p 30p 0.97n 10n ]
tran 1p 9.5n 0 20p
meas tran width_up   trig v(up)  val=$&half rise=1 td=5.5n targ v(up)  val=$&half fall=1 td=5.5n
meas tran width_dn   trig v(dn)  val=$&half rise=1 td=5.5n targ v(dn)  val=$&half fall=1 td=5.5n
meas tran width_upb  trig v(upb) val=$&half fall=1 td=5.5n targ v(upb) val=$&half rise=1 td=5.5n
meas tran width_dnb  trig v(dnb) val=$&half fall=1 td=5.5n targ v(dnb) val=$&half rise=1 td=5.5n
meas tran up_rise    when v(up)=$&half  rise=1 td=5.5n
meas tran upb_fall   when v(upb)=$&half fall=1 td=5.5n
meas tran dn_rise    when v(dn)=$&half  rise=1 td=5.5n
meas tran dnb_fall   when v(dnb)=$&half fall=1 td=5.5n
meas tran i_pfd      avg i(vdd_pfd) from=4n to=9n
meas tran reset_on   trig v(xpfd.reset) val=$&half rise=1 td=5.5n targ v(xpfd.reset) val=$&half fall=1 td=5.5n
meas tran peak_up    max v(up)  from=5.5n to=7.5n
meas tran peak_dn    max v(dn)  from=5.5n to=7.5n
meas tran low_upb    min v(upb) from=5.5n to=7.5n
meas tran low_dnb    min v(dnb) from=5.5n to=7.5n
let reset_delay_ps = (width_up + width_dn) / 2 * 1e12
let reset_up_ps = width_up * 1e12
let reset_dn_ps = width_dn * 1e12
let skew_up_ps = (up_rise - upb_fall) * 1e12
let skew_dn_ps = (dn_rise - dnb_fall) * 1e12
let skew_width_up_ps = (width_up - width_upb) * 1e12
let skew_width_dn_ps = (width_dn - width_dnb) * 1e12
let pfd_power_uw = -i_pfd * vddc * 1e6
let reset_hold_ps = reset_on * 1e12
print reset_delay_ps reset_up_ps reset_dn_ps skew_up_ps skew_dn_ps skew_width_up_ps skew_width_dn_ps
print pfd_power_uw reset_hold_ps

* swing at zero phase error, as the shortfall from the rail
* An overshoot past the rail counts as no shortfall.
let shortfalls = vector(4)
let shortfalls[0] = vddc - peak_up
let shortfalls[1] = vddc - peak_dn
let shortfalls[2] = low_upb
let shortfalls[3] = low_dnb
let shortfall = vecmax(shortfalls)
let swing_shortfall_max_v = (shortfall + abs(shortfall)) / 2
let zero_error_swing_min_v = vddc - shortfall
print swing_shortfall_max_v zero_error_swing_min_v
set reference = $curplot
setplot const
let reset_delay = {$reference}.reset_delay_ps * 1e-12
let reset_up = {$reference}.reset_up_ps * 1e-12
let reset_dn = {$reference}.reset_dn_ps * 1e-12
let spurious = 0
let cases = 0
let worst_error = 0
destroy $reference

* wide flag at 0.8 and 1.3 ns, up then dn
let targets = vector(4)
let targets[0] = 0.8n
let targets[1] = 0.8n
let targets[2] = 1.3n
let targets[3] = 1.3n
let wide_errors = 0
let c = 0
while c lt 4
  let target = targets[c]
  let isdn = c - 2 * floor(c / 2)
  let lead = isdn * (target - reset_dn) - (1 - isdn) * (target - reset_up)
  let start = 6n - lead
  set startv = "$&start"
  alter @vdiv[pulse] = [ 0 $vddv $startv 30p 30p 0.97n 10n ]
  tran 1p 10.8n 0 20p
  let width_case = 0
  if const.isdn eq 1
    meas tran width_case trig v(dn) val=$&half rise=1 td=3.5n targ v(dn) val=$&half fall=1 td=3.5n
  else
    meas tran width_case trig v(up) val=$&half rise=1 td=3.5n targ v(up) val=$&half fall=1 td=3.5n
  end
  meas tran flag_set   find v(wide) at=8.9n
  meas tran flag_clear find v(wide) at=10.7n
  set run = $curplot
  setplot const
  let width = {$run}.width_case
  let set_seen = {$run}.flag_set gt half
  let cleared = {$run}.flag_clear lt margin
  let wrong = (abs(width - target) gt 50p) + (set_seen ne (target gt 1n)) + (cleared eq 0)
  if wrong gt 0
    echo wide flag error at width $&width target $&target set $&set_seen cleared $&cleared
    let wide_errors = wide_errors + 1
  end
  destroy $run
  let c = c + 1
end

* threshold by bisection on the lead
let thresholds = vector(2)
let side = 0
while side lt 2
  let short = 0.2n
  let long = 2.4n
  let k = 0
  while k lt 8
    let magnitude = (short + long) / 2
    let lead = (2 * side - 1) * magnitude
    let start = 6n - lead
    set startv = "$&start"
    alter @vdiv[pulse] = [ 0 $vddv $startv 30p 30p 0.97n 10n ]
    tran 1p 9.5n 0 20p
    meas tran flag_set find v(wide) at=8.9n
    set run = $curplot
    setplot const
    let set_seen = {$run}.flag_set gt half
    if set_seen gt 0
      let long = magnitude
    else
      let short = magnitude
    end
    destroy $run
    let k = k + 1
  end

  * output width at the shortest lead that set the flag
  let lead = (2 * side - 1) * long
  let start = 6n - lead
  set startv = "$&start"
  alter @vdiv[pulse] = [ 0 $vddv $startv 30p 30p 0.97n 10n ]
  tran 1p 9.5n 0 20p
  let width_case = 0
  if const.side eq 1
    meas tran width_case trig v(dn) val=$&half rise=1 td=3.5n targ v(dn) val=$&half fall=1 td=3.5n
  else
    meas tran width_case trig v(up) val=$&half rise=1 td=3.5n targ v(up) val=$&half fall=1 td=3.5n
  end
  set run = $curplot
  setplot const
  let thresholds[side] = {$run}.width_case
  destroy $run
  let side = side + 1
end
let wide_threshold_up_ns = thresholds[0] * 1e9
let wide_threshold_dn_ns = thresholds[1] * 1e9
let wide_threshold_ns = vecmax(thresholds) * 1e9
print wide_threshold_up_ns wide_threshold_dn_ns wide_threshold_ns wide_errors

* div pulses of 0.6, 1.0 and 1.5 ns, each at leads from -2 to 2 ns by
* 0.2 ns, then by 25 ps over the leads where div falls between 0.1 and
* 0.75 ns after ref, which spans the reset
let widths = vector(3)
let widths[0] = 0.6n
let widths[1] = 1.0n
let widths[2] = 1.5n
let w = 0
while w lt 3
  let pulse_width = widths[w]
  let k = 0
  while k lt 48
    let lead = -2n + 0.2n * k
    if k ge 21
      let lead = pulse_width - 0.75n + 25p * (k - 21)
    end
    let start = 6n - lead
    let high = pulse_width - 30p
    set startv = "$&start"
    set highv = "$&high"
    alter @vdiv[pulse] = [ 0 $vddv $startv 30p 30p $highv 10n ]
    tran 1p 9.5n 0 20p
    set run = $curplot
    linearize v(up) v(upb) v(dn) v(dnb)
    set grid = $curplot
    let n = length(time)
    let t = time[1,n-1]
    let bad = 0
    let worst = 0

    * up, upb, dn, dnb in turn
    let signal = 0
    foreach name up upb dn dnb
      let inverted = signal - 2 * floor(signal / 2)
      let isdn = floor(signal / 2)
      let on = (v($name) gt half) * (1 - inverted) + (v($name) lt half) * inverted
      let off = (v($name) lt margin) * (1 - inverted) + (v($name) gt vddc - margin) * inverted
      let rises = on[1,n-1] gt on[0,n-2]
      let leading = (isdn * (lead gt 0) + (1 - isdn) * (lead lt 0)) * abs(lead)
      let expected = const.reset_delay + leading

      * quiet after hold release
      let window = (t ge 1.3n) * (t lt 3.5n)
      let bad = bad + (mean(rises * window) * (n - 1) ne 0)

      * one pulse of the right width, then released
      let window = (t ge 3.5n) * (t lt 9.5n)
      let count = mean(rises * window) * (n - 1)
      let width = mean(on[1,n-1] * window) * (n - 1) * step
      let final = off[n - 5]
      let miss = abs(width - expected)
      let bad = bad + ((count ne 1) + (miss gt 50p) + (final eq 0) gt 0)
      if miss gt worst
        let worst = miss
      end
      let signal = signal + 1
    end

    if bad gt 0
      echo spurious case width $&pulse_width lead $&lead failures $&bad
    end
    setplot const
    let spurious = spurious + {$grid}.bad
    let cases = cases + 1
    let miss = {$grid}.worst
    if miss gt worst_error
      let worst_error = miss
    end
    destroy $grid
    destroy $run
    let k = k + 1
  end
  let w = w + 1
end

let spurious_pulses = spurious
let sweep_cases = cases
let width_error_ps = worst_error * 1e12
print spurious_pulses sweep_cases width_error_ps
.endc

.end
