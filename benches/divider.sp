coeur-lock divider, exact count at 3.5 and 4.8 GHz and mod3 margin
* ==============================================================================
* divider.sp  divider count and mod3 margin
* ==============================================================================

.include ../circuits/divider.sp
.include ../circuits/vco.sp
.include ../circuits/bias.sp

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------
.param vdd        = 1.2
.param fin        = 4.8e9
.param ratio21    = 0          $ p0, 0 for ratio 20 and 1 for ratio 21
.param tank       = 0.19       $ V peak a side at the tank source, set from the oscillator run
.param common     = 1.0        $ V, tank common mode, set from the oscillator run
.param oscillator = 0          $ 1 runs the oscillator for its tank swing
.param vcm        = 1.0        $ V, centre of the oscillator's start-up kick

* supplies
* The buffers, bias blocks and oscillator run from vdrive, so i(vdd) is the
* divider's own.
vdd     vdd     0  {vdd}
vdrive  vdrive  0  {vdd}

* ------------------------------------------------------------------------------
* oscillator at its smallest swing
* ------------------------------------------------------------------------------
* Band code 15 at vctrl 0.35 V is the lowest frequency of the oscillator and
* has the smallest tank swing of its 48 band points, 0.377 V differential peak
* against 0.739 V at code 0 and 0.85 V (oscillator bench, slow, schematic).
* The deck runs it first at its corner and drives the divider with that swing
* and common mode. The oscillator's references are off in every other run.
ibias_ov  vdrive  oib_vco  {50u*oscillator}
ibias_ob  vdrive  oib_buf  {50u*oscillator}
vctl_o    octl_s  0  0.35
rctl_o    octl_s  octrl  1k
cctl_o    octrl   0  0.1p
rband_o   vdrive  oband  1k
xvco      octrl oband oband oband oband oout_p oout_n oib_vco oib_buf vdrive 0 vco
cosc_p    oout_p  0  110f
cosc_n    oout_n  0  110f

* The tank is held 32 mV apart about its own common mode during the operating
* point, as in the oscillator bench, so the oscillation starts near its final
* swing. vcm is read from an operating point first.
.ic v(xvco.tank_p)={vcm+0.016} v(xvco.tank_n)={vcm-0.016}

* ------------------------------------------------------------------------------
* oscillator buffer
* ------------------------------------------------------------------------------
* The divider is clocked by the buffer from a tank source behind half the
* tank's parallel resistance, and the buffer output carries the output port
* load.
vtank_p  tank_sp  0  sin({common} {tank} {fin} 0 0 0)
vtank_n  tank_sn  0  sin({common} {tank} {fin} 0 0 180)
rtank_p  tank_sp  tank_p   155
rtank_n  tank_sn  tank_n   155
ctank_p  tank_p   0  10f
ctank_n  tank_n   0  10f

xbuffer   tank_p   tank_n   fi_p   fi_n   ib_buf   vdrive  0  vco_buffer
cout_p    fi_p   0  110f
cout_n    fi_n   0  110f

* ------------------------------------------------------------------------------
* bias block
* ------------------------------------------------------------------------------
xbias   ib_cp   ib_vco   ib_buf   ib_cml1   ib_cml2   ib_c2c   vmid   vdrive  0  bias

* pump and core reference diodes
xload_cp    ib_cp    ib_cp    0  0  sg13_lv_nmos  w=20u   l=4u    ng=4
xload_vco   ib_vco   ib_vco   0  0  sg13_lv_nmos  w=2.4u  l=0.5u  ng=2

* ------------------------------------------------------------------------------
* divider under test
* ------------------------------------------------------------------------------
* program, align released at 1.5 ns
vp3     p3     0  0
vp2     p2     0  {vdd}
vp1     p1     0  0
vp0     p0     0  {vdd*ratio21}
valign  align  0  pwl(0 {vdd} 1.5n {vdd} 1.55n 0)

xdivider  fi_p fi_n p3 p2 p1 p0 align fdiv fo2 ib_cml1 ib_cml2 ib_c2c vdd 0 divider

* PFD and search counter inputs
xpfd_p    pfd_in    fdiv  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xpfd_n    pfd_in    fdiv  0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xcount_p  count_in  fo2   vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  $ the search counter's fo2 gates
xcount_n  count_in  fo2   0    0    sg13_lv_nmos  w=2u    l=0.13u  $ the search counter's fo2 gates
cw_fdiv   fdiv      0  10f

* No start-up kick on the divider: the CML cells start from their balanced
* operating point, as on the die.

.option method=trap

* ------------------------------------------------------------------------------
* runs
* ------------------------------------------------------------------------------
.control

* count cases
compose frequencies values 3.5e9 3.5e9 4.8e9 4.8e9
compose swallows    values 0     1     0     1
let counts   = 0*vector(4)
let widths   = 0*vector(4)
let delays   = 0*vector(4)
let currents = 0*vector(4)
let drives   = 0*vector(4)
let worst    = 0
let duty_min    = 100
let duty_max    = 0

* Vectors that outlive one run are made before the first one, because a
* vector made after a run belongs to that run's plot and is lost to the next.
let tank_swing_v = 0
let tank_cm_v    = 0
let side         = 0
let source       = 0
let case         = 0
let frequency    = 0
let swallow      = 0
let ratio        = 0
let step         = 0
let stop         = 0
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------ tank swing
* oscillator alone, divider at rest
alterparam oscillator = 1
alterparam tank = 0
reset
op
let vop = v(xvco.tank_p)
alterparam vcm = $&vop
reset
tran 4p 4.8n
let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
let vsum = (v(xvco.tank_p) + v(xvco.tank_n))/2
meas tran osc_max max vdiff from=2.5n to=4.8n
meas tran osc_min min vdiff from=2.5n to=4.8n
meas tran osc_cm avg vsum from=2.5n to=4.8n
let tank_swing_v = (osc_max - osc_min)/2
let tank_cm_v = osc_cm
let side = tank_swing_v/2
alterparam oscillator = 0
alterparam common = $&tank_cm_v

* ------------------------------------------------------------------ exact count
* Each case runs to the fourth fdiv rising edge after 3 ns and counts the
* periods from the second on. Edges before 3 ns are skipped because the retime
* flop may pulse once at the align release, and the first period can still
* miss the swallow. The count of a period is the number of fi crossings
* between its two fdiv edges, of the polarity farther from the first edge, so
* an edge that lands on a crossing cannot move it.
* The run lasts 5.25 division periods after 3 ns. With the extracted cells at
* slow the first fdiv edge comes at 8.43 ns at 4.8 GHz and ratio 20, and the
* fourth at 20.93 ns fell after the end of a 4.25-period run (20.71 ns).
foreach table mod3_20_f35.txt mod3_21_f35.txt mod3_20_f48.txt mod3_21_f48.txt
  let frequency = frequencies[case]
  let swallow = swallows[case]
  let ratio = 20 + swallow
  let step = 1/frequency/50
  let stop = 3e-9 + 5.25*ratio/frequency
  alterparam fin = $&frequency
  alterparam ratio21 = $&swallow

  * source for this frequency
  * The buffer input loads the tank source behind its 155 ohm, so a 2 ns run
  * measures the loss and the source is raised until the tank node swings
  * as the oscillator's own tank does.
  if swallow eq 0
    alterparam tank = $&side
    reset
    tran $&step 2n
    let node = v(tank_p) - v(tank_n)
    meas tran node_max max node from=1n to=2n
    meas tran node_min min node from=1n to=2n
    let source = side*side/((node_max - node_min)/4)
  end
  alterparam tank = $&source
  reset
  tran $&step $&stop

  * tank node swing against the oscillator's
  let node = v(tank_p) - v(tank_n)
  meas tran node_max max node from=3n to=$&stop
  meas tran node_min min node from=3n to=$&stop
  let drives[case] = 100*(node_max - node_min)/4/side

  * mod3 return into cell 2's latch 3
  let mi_b = v(xdivider.xcell2.mi_b)
  let window = v(xdivider.xcell2.eck_p) - v(xdivider.xcell2.eck_n)
  let latch3 = v(xdivider.mo2_p) - v(xdivider.mo2_n)
  let divided = v(fdiv)
  wrdata $table mi_b window latch3 divided

  * edges at sample resolution
  let samples = length(time)
  let later = time[1,samples-1]
  let fdiv_high = v(fdiv) gt 0.6
  let fdiv_rise = ((fdiv_high[1,samples-1] - fdiv_high[0,samples-2]) gt 0.5)*(later gt 3e-9)
  let fi_high = (v(fi_p) - v(fi_n)) gt 0
  let fi_rise = (fi_high[1,samples-1] - fi_high[0,samples-2]) gt 0.5
  let fi_fall = (fi_high[0,samples-2] - fi_high[1,samples-1]) gt 0.5
  let edges = floor(mean(fdiv_rise)*length(fdiv_rise) + 0.5)

  * a stalled divider fails every figure of its case
  if edges lt 4
    let error = 99
    let duty_min = 0
    let duty_max = 100
    let widths[case] = 99
    let delays[case] = 99
    let currents[case] = 99
  else
    meas tran edge2 when v(fdiv)=0.6 rise=2 td=3n
    meas tran edge3 when v(fdiv)=0.6 rise=3 td=3n
    meas tran edge4 when v(fdiv)=0.6 rise=4 td=3n
    meas tran fall3 when v(fdiv)=0.6 fall=1 td=$&edge3
    meas tran supply avg i(vdd) from=$&edge2 to=$&edge4

    * polarity farther from edge 2
    let rise_margin = vecmin(abs(later - edge2) + (1 - fi_rise))
    let fall_margin = vecmin(abs(later - edge2) + (1 - fi_fall))
    let by_rise = rise_margin gt fall_margin
    let crossings = by_rise*fi_rise + (1 - by_rise)*fi_fall

    * both periods, the worst kept
    let first = (later gt edge2)*(later le edge3)
    let second = (later gt edge3)*(later le edge4)
    let count_a = floor(mean(crossings*first)*length(first) + 0.5)
    let count_b = floor(mean(crossings*second)*length(second) + 0.5)
    let counts[case] = count_a
    if abs(count_b - ratio) gt abs(count_a - ratio)
      let counts[case] = count_b
    end
    let error = abs(counts[case] - ratio)

    * pulse width, delay and supply
    let widths[case] = (fall3 - edge3)*1e9
    let currents[case] = -supply*1e3
    let back = edge3 - 0.8e-9
    meas tran fo2_edge when v(xdivider.fo2_p)=v(xdivider.fo2_n) rise=1 td=$&back
    let back = fo2_edge - 0.35e-9
    meas tran fo1_edge when v(xdivider.fo1_p)=v(xdivider.fo1_n) rise=1 td=$&back
    let back = fo1_edge - 0.2e-9
    meas tran fi_edge when v(fi_p)=v(fi_n) fall=1 td=$&back
    let delays[case] = (edge3 - fi_edge)*1e9

    * fo2 duty over eight periods from edge 2, at ratio 20 only, where cells
    * 1 and 2 divide by 2 in every period
    if swallow eq 0
      meas tran duty_start when v(fo2)=0.6 rise=1 td=$&edge2
      let duty_rise = duty_start
      let period = 0
      while period lt 8
        meas tran duty_fall when v(fo2)=0.6 fall=1 td=$&duty_rise
        meas tran duty_next when v(fo2)=0.6 rise=1 td=$&duty_fall
        let duty = 100*(duty_fall - duty_rise)/(duty_next - duty_rise)
        if duty lt duty_min
          let duty_min = duty
        end
        if duty gt duty_max
          let duty_max = duty
        end
        let duty_rise = duty_next
        let period = period + 1
      end
    end
  end
  if error gt worst
    let worst = error
  end
  let case = case + 1
end

* ------------------------------------------------------------------ figures
let count20_f35 = counts[0]
let count21_f35 = counts[1]
let count20_f48 = counts[2]
let count21_f48 = counts[3]
echo count20_f35 = $&count20_f35
echo count21_f35 = $&count21_f35
echo count20_f48 = $&count20_f48
echo count21_f48 = $&count21_f48
echo count_error = $&worst
let value = widths[0]
echo fdiv_width20_f35_ns = $&value
let value = widths[1]
echo fdiv_width21_f35_ns = $&value
let value = widths[2]
echo fdiv_width20_f48_ns = $&value
let value = widths[3]
echo fdiv_width21_f48_ns = $&value
let value = delays[0]
echo delay20_f35_ns = $&value
let value = delays[1]
echo delay21_f35_ns = $&value
let value = delays[2]
echo delay20_f48_ns = $&value
let value = delays[3]
echo delay21_f48_ns = $&value
let value = currents[0]
echo i_divider20_f35_ma = $&value
let value = currents[1]
echo i_divider21_f35_ma = $&value
let value = currents[2]
echo i_divider20_f48_ma = $&value
let value = currents[3]
echo i_divider21_f48_ma = $&value
echo fo2_duty_min_pct = $&duty_min
echo fo2_duty_max_pct = $&duty_max
echo tank_swing_v = $&tank_swing_v
echo tank_cm_v = $&tank_cm_v
let value = vecmin(drives)
echo drive_min_pct = $&value
let value = vecmax(drives)
echo drive_max_pct = $&value
.endc

.end
