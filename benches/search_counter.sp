coeur-lock search counter, exact count of fo2 in a window, overflow and clear
* ==============================================================================
* search_counter.sp  search counter count, overflow and clear
* ==============================================================================

.include ../circuits/divider.sp
.include ../circuits/search_counter.sp

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------
.param vdd      = 1.2
.param fin      = 4.8e9      $ Hz, oscillator
.param swing    = 0.2        $ V peak on each side, buffer output into 200 ohm
.param rsource  = 200        $ buffer load resistor
.param wrapping = 0          $ 1 feeds the counter from the bench clock instead of the divider
.param preset   = 0          $ 1 keeps the start state of 1020, 0 clears at the start
.param fclock   = 1.2e9      $ Hz, bench clock, the top of fo2
.param open     = 3n         $ enable rises
.param close    = 23n        $ enable falls, 2 clk100 cycles later
.param clear_at = 30.5n      $ clear pulse of 1 ns
.param train    = 0          $ 1 drives enable from the window train instead
.param period   = 2.515n     $ window train, 3 clock periods and a phase step
.param width    = 1.567n     $ window train, 2 clock periods less one edge
.param windows  = 56         $ window train, steps over a whole clock period

* supplies
vdd     vdd   0  {vdd}
vcount  vcnt  0  {vdd}
vdiv    vdiv  0  {vdd*(1-wrapping)}

* ------------------------------------------------------------------------------
* fo2 from the divider
* ------------------------------------------------------------------------------
* The oscillator buffer stand-in of the divider bench, ratio 20 and align low.
* The divider has its own supply and is switched off while the bench clock
* runs, so the overflow run pays nothing for it.
vbuf_p  buf_p  0  sin({(vdd-swing)*(1-wrapping)} {swing*(1-wrapping)} {fin} 0 0 0)
vbuf_n  buf_n  0  sin({(vdd-swing)*(1-wrapping)} {swing*(1-wrapping)} {fin} 0 0 180)
rbuf_p  buf_p  fi_p  {rsource}
rbuf_n  buf_n  fi_n  {rsource}

ib_cml1  vdiv  ib_cml1  {50u*(1-wrapping)}
ib_cml2  vdiv  ib_cml2  {50u*(1-wrapping)}
ib_c2c   vdiv  ib_c2c   {50u*(1-wrapping)}

xdivider  fi_p fi_n 0 vdiv 0 0 0 fdiv fo2_div ib_cml1 ib_cml2 ib_c2c vdiv 0 divider

* PFD input
xpfd_p  pfd_in  fdiv  vdiv  vdiv  sg13_lv_pmos  w=1u    l=0.13u
xpfd_n  pfd_in  fdiv  0     0     sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* bench clock
* ------------------------------------------------------------------------------
vclock  clock  0  pulse(0 {vdd*wrapping} 0.5n 50p 50p {0.5/fclock-50p} {1/fclock})

* source select
rsel_div    fo2_div  fo2  {1+1e9*wrapping}
rsel_clock  clock    fo2  {1k+1e9*(1-wrapping)}

* ------------------------------------------------------------------------------
* counter under test
* ------------------------------------------------------------------------------
* enable and clear from clk100 logic, 100 ps edges behind 1 kohm
* The window train moves both enable edges by one phase step against fo2 in
* every window, so that one run opens and closes the gate at every phase.
venable  enable_src  0  pwl(0 0 {open} 0 {open+0.1n} {vdd} {close} {vdd} {close+0.1n} 0)
vtrain   train_src   0  pulse(0 {vdd*train} {open} 0.1n 0.1n {width} {period} {windows})
vclear   clear_src   0  pwl(0 {vdd*(1-preset)} 1.5n {vdd*(1-preset)} 1.6n 0
+                          {clear_at} 0 {clear_at+0.1n} {vdd} {clear_at+1n} {vdd} {clear_at+1.1n} 0)
renable  enable_src  enable  {1k+1e9*train}
rtrain   train_src   enable  {1k+1e9*(1-train)}
rclear   clear_src   clear   1k

xcounter  fo2 enable clear count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+         vcnt 0 search_counter

* controller inputs
xin0_p   in0   count0   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin0_n   in0   count0   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin1_p   in1   count1   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin1_n   in1   count1   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin2_p   in2   count2   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin2_n   in2   count2   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin3_p   in3   count3   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin3_n   in3   count3   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin4_p   in4   count4   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin4_n   in4   count4   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin5_p   in5   count5   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin5_n   in5   count5   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin6_p   in6   count6   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin6_n   in6   count6   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin7_p   in7   count7   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin7_n   in7   count7   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin8_p   in8   count8   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin8_n   in8   count8   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin9_p   in9   count9   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin9_n   in9   count9   0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xin10_p  in10  count10  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u
xin10_n  in10  count10  0    0    sg13_lv_nmos  w=0.5u  l=0.13u

* wire load
cw_fo2      fo2      0  10f
cw_enable   enable   0  10f
cw_clear    clear    0  10f
cw_count0   count0   0  10f
cw_count1   count1   0  10f
cw_count2   count2   0  10f
cw_count3   count3   0  10f
cw_count4   count4   0  10f
cw_count5   count5   0  10f
cw_count6   count6   0  10f
cw_count7   count7   0  10f
cw_count8   count8   0  10f
cw_count9   count9   0  10f
cw_count10  count10  0  10f

* ------------------------------------------------------------------------------
* start state
* ------------------------------------------------------------------------------
* The counter is preset to 1020 for the
* overflow run, each master to the level that its clock shows (d while the
* clock is low, q while it is high) and each slave to NOT q. The enable path
* starts closed. The other runs start in clear.
.ic v(xcounter.held)=0           v(xcounter.sampled)=0        v(xcounter.window)=0
.ic v(xcounter.xbit0.a)=1.2      v(xcounter.xbit0.b)=1.2
.ic v(xcounter.xbit1.a)=0        v(xcounter.xbit1.b)=1.2
.ic v(xcounter.xbit2.a)=1.2      v(xcounter.xbit2.b)=0
.ic v(xcounter.xbit3.a)=0        v(xcounter.xbit3.b)=0
.ic v(xcounter.xbit4.a)=0        v(xcounter.xbit4.b)=0
.ic v(xcounter.xbit5.a)=0        v(xcounter.xbit5.b)=0
.ic v(xcounter.xbit6.a)=0        v(xcounter.xbit6.b)=0
.ic v(xcounter.xbit7.a)=0        v(xcounter.xbit7.b)=0
.ic v(xcounter.xbit8.a)=0        v(xcounter.xbit8.b)=0
.ic v(xcounter.xbit9.a)=0        v(xcounter.xbit9.b)=0
.ic v(xcounter.xbit10.a)=1.2     v(xcounter.xbit10.b)=1.2

.option method=trap

* ------------------------------------------------------------------------------
* runs
* ------------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ cases
* divider at 4.0 and 4.8 GHz, the bench clock from 1020, then the bench clock
* under a train of 56 windows that steps 15 ps a window over a whole period
let fclock = 1.2e9
let windows = 56
let phase_step = 15e-12
let train_period = 3/fclock + phase_step
let train_width = 2/fclock - 0.1e-9
let cases = 4
compose frequencies values 4.0e9   4.8e9   1.2e9   1.2e9
compose sources     values 0       0       1       1
compose trains      values 0       0       0       1
compose presets     values 0       0       1020    0
compose opens       values 3e-9    3e-9    3e-9    3e-9
compose closes      values 23e-9   23e-9   23e-9   0
compose holds       values 7e-9    7e-9    20e-9   8e-9
compose points      values 20      20      50      40
let closes[3] = opens[3] + (windows - 1)*train_period + train_width + 0.1e-9
let clears = closes + holds + 1e-9
let clears[0] = 30.5e-9
let clears[1] = 30.5e-9
let clears[2] = 44e-9

let counted  = 0*vector(cases)
let readings = 0*vector(cases)
let worst    = 0
let overflow_ok   = 0
let i_count_ua    = 0
let i_idle_ua     = 0
let wrap_delay_ns = 0

let case = 0
while case lt cases
  let frequency = frequencies[case]
  let source = sources[case]
  let keep = presets[case] gt 0
  let window_open = opens[case]
  let window_close = closes[case]
  let clear_time = clears[case]
  let hold_time = holds[case]
  let preset = presets[case]
  let train_on = trains[case]
  alterparam wrapping = $&source
  alterparam preset = $&keep
  alterparam train = $&train_on
  alterparam period = $&train_period
  alterparam width = $&train_width
  alterparam windows = $&windows
  alterparam fin = $&frequency
  alterparam open = $&window_open
  alterparam close = $&window_close
  alterparam clear_at = $&clear_time
  reset
  let step = 1/frequency/points[case]
  let stop = clear_time + 3.5e-9
  tran $&step $&stop
  let half = v(vdd)[0]/2
  let error = 0

  * ------------------------------------------------------------------ edges in the window
  * fo2 rising edges at sample resolution where the resampled enable is high
  * just before the edge, which is when the gate latch takes it
  let samples = length(time)
  let fo2_high = v(fo2) gt half
  let fo2_rise = (fo2_high[1,samples-1] - fo2_high[0,samples-2]) gt 0.5
  let window = v(xcounter.sampled)[0,samples-2] gt half
  let edges = floor(mean(fo2_rise*window)*(samples-1) + 0.5)
  let counted[case] = edges

  * a source that runs at under half its rate fails the case
  if frequency gt 2e9
    let expected = (window_close - window_open)*frequency/4
  else
    let expected = (window_close - window_open)*frequency
  end
  if train_on gt 0
    let expected = 2*windows
  end
  if edges lt expected/2
    let error = 99
  end

  * ------------------------------------------------------------------ gated clock
  * Every pulse of the first stage's clock must cross both a quarter and
  * three quarters of the supply, once for each edge in the window. A runt
  * or a pulse outside the window shows as a difference.
  let clock_low = v(xcounter.clock) gt 0.5*half
  let clock_high = v(xcounter.clock) gt 1.5*half
  let rises_low = floor(mean((clock_low[1,samples-1] - clock_low[0,samples-2]) gt 0.5)*(samples-1) + 0.5)
  let rises_high = floor(mean((clock_high[1,samples-1] - clock_high[0,samples-2]) gt 0.5)*(samples-1) + 0.5)
  if abs(rises_low - edges) gt error
    let error = abs(rises_low - edges)
  end
  if abs(rises_high - edges) gt error
    let error = abs(rises_high - edges)
  end

  * ------------------------------------------------------------------ readings
  * 7 ns after the window, when a ripple through every stage has settled at
  * slow, again before clear, and after clear
  let when_read = vector(3)
  let when_read[0] = window_close + 7e-9
  let when_read[1] = window_close + hold_time
  let when_read[2] = clear_time + 3e-9
  let values = vector(3)
  let reading = 0
  while reading lt 3
    let at_time = when_read[reading]
    let value = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      meas tran level find v(count$bit) at=$&at_time
      if level gt 1.6*half
        let value = value + weight
      else
        if level gt 0.4*half
          let error = 99
        end
      end
      let weight = 2*weight
    end
    let values[reading] = value
    let reading = reading + 1
  end
  let readings[case] = values[1]

  * count, static count and clear
  if abs(values[1] - preset - edges) gt error
    let error = abs(values[1] - preset - edges)
  end
  if abs(values[0] - values[1]) gt error
    let error = abs(values[0] - values[1])
  end
  if values[2] gt error
    let error = values[2]
  end
  if error gt worst
    let worst = error
  end

  * ------------------------------------------------------------------ current
  * counting in the window of the 4.8 GHz case, idle with the bench clock
  * running after the window of the overflow run
  if case eq 1
    let from_time = window_open + 2e-9
    meas tran supply_count avg i(vcount) from=$&from_time to=$&window_close
    let i_count_ua = -supply_count*1e6
  end
  if case eq 2
    let from_time = window_close + 7e-9
    let to_time = window_close + hold_time
    meas tran supply_idle avg i(vcount) from=$&from_time to=$&to_time
    let i_idle_ua = -supply_idle*1e6
  end

  * ------------------------------------------------------------------ overflow
  * count10 low before the wrap, set within 2 ns of count9 falling, still set
  * 20 ns after the window, and cleared
  if case eq 2
    meas tran wrap_time when v(count9)=$&half fall=1
    meas tran set_time when v(count10)=$&half rise=1
    meas tran before find v(count10) at=$&window_open
    let wrap_delay_ns = (set_time - wrap_time)*1e9
    let kept = floor(values[1]/1024)
    let cleared = 1 - floor(values[2]/1024)
    if (before lt 0.4*half) and (wrap_delay_ns gt 0) and (wrap_delay_ns lt 2) and (kept eq 1) and (cleared eq 1)
      let overflow_ok = 1
    end
  end

  let case = case + 1
end

* ------------------------------------------------------------------ figures
let value = counted[0]
echo counted_f40 = $&value
let value = counted[1]
echo counted_f48 = $&value
let value = counted[2]
echo counted_wrap = $&value
let value = readings[0]
echo read_f40 = $&value
let value = readings[1]
echo read_f48 = $&value
let value = readings[2]
echo read_wrap = $&value
let value = counted[3]
echo counted_train = $&value
let value = readings[3]
echo read_train = $&value
echo count_error = $&worst
echo overflow_ok = $&overflow_ok
echo wrap_delay_ns = $&wrap_delay_ns
echo i_count_ua = $&i_count_ua
echo i_idle_ua = $&i_idle_ua
.endc

.end
