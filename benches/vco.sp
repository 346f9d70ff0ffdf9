oscillator bench: band curves, range, overlap, swing and Kvco
* ==============================================================================
* vco.sp  tuning curves of the oscillator over all band codes
* ==============================================================================

* ------------------------------------------------------------------ models and level
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/vco.sp
.param vdd=1.2
.option method=trap

* ------------------------------------------------------------------ supplies and bias
vdd      vdd     0       {vdd}
vbias    vbsup   0       {vdd}
ibias_v  vbsup   ibias_vco  50u
ibias_b  vbsup   ibias_buf  50u

* ------------------------------------------------------------------ control and band code
* The band sources follow vdd with a gain of 0 or 1, so a high bit is at vdd in every corner.
* cfilter is the MIM share of the loop filter's C3 on the control node.
vctl     vctl_s  0       0.6
vstep    vctl_t  vctl_s  0
rctl     vctl_t  vctrl   1k
cfilter  vctrl   0       0.1p
eband3   b3_s    0       vdd 0 0
eband2   b2_s    0       vdd 0 0
eband1   b1_s    0       vdd 0 0
eband0   b0_s    0       vdd 0 0
rband3   b3_s    band3   1k
rband2   b2_s    band2   1k
rband1   b1_s    band1   1k
rband0   b0_s    band0   1k

* ------------------------------------------------------------------ oscillator and load
xvco     vctrl band3 band2 band1 band0 out_p out_n ibias_vco ibias_buf vdd 0 vco
cload_p  out_p   0       100f
cload_n  out_n   0       100f

* clock inputs of divider cell 1: four latch clock devices of 11.25 um a side, lumped,
* with their own drain and tail sources so that their current stays out of vdd
vdivd    divd    0       0.9
vdivs    divs    0       0.45
xdiv_p   divd out_p divs 0 sg13_lv_nmos w=45u l=0.13u ng=10
xdiv_n   divd out_n divs 0 sg13_lv_nmos w=45u l=0.13u ng=10

* ------------------------------------------------------------------ start-up kick
* The tank is held 32 mV apart during the operating point. The coil current released
* at t = 0 starts the oscillation near its final swing.
.ic v(xvco.tank_p)={vdd+0.016} v(xvco.tank_n)={vdd-0.016}

* ==============================================================================
* Band k spans f_k(0.35 V) to f_k(0.85 V), and code k+1 has one LSB more capacitance.
*   overlap_k   = f_(k+1)(0.85 V) - f_k(0.35 V), the span that both bands reach
*   step_k      = f_k(0.6 V) - f_(k+1)(0.6 V)
*   overlap_pct = 100 * min over k = 0..14 of overlap_k / step_k
* Kvco is the slope over vctrl +-50 mV around the point where the band nearest to
* 4.0 GHz at 0.6 V reaches 4.0 GHz.
* ==============================================================================
.control
set num_threads=1
save v(xvco.tank_p) v(xvco.tank_n) v(out_p) v(out_n) vdd#branch vctl#branch
let vgrid = vector(3)*0.25 + 0.35
let ngrid = length(vgrid)
let freq = vector(16*ngrid)*0
let swing = vector(16*ngrid)*0
let supply = vector(16*ngrid)*0
let output = vector(16*ngrid)*0
let tstop = 4.8e-9
let tbegin = 2.5e-9
echo "code vctrl_v freq_ghz swing_v" > vco_curve.txt

* ------------------------------------------------------------------ band curves
let code = 0
while code lt 16
  alter eband3 gain = floor(code/8)
  alter eband2 gain = floor(code/4) - 2*floor(code/8)
  alter eband1 gain = floor(code/2) - 2*floor(code/4)
  alter eband0 gain = code - 2*floor(code/2)
  let j = 0
  while j lt ngrid
    let vnow = vgrid[j]
    alter vctl dc = vnow
    tran 4p $&tstop 0 4p
    let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
    meas tran tfirst when vdiff=0 rise=1 from=$&tbegin
    meas tran tlast  when vdiff=0 rise=7 from=$&tbegin
    meas tran dmax max vdiff from=$&tbegin to=$&tstop
    meas tran dmin min vdiff from=$&tbegin to=$&tstop
    meas tran iavg avg vdd#branch from=$&tbegin to=$&tstop
    let vout = v(out_p) - v(out_n)
    meas tran omax max vout from=$&tbegin to=$&tstop
    meas tran omin min vout from=$&tbegin to=$&tstop
    let slot = code*ngrid + j
    let fnow = 6/(tlast - tfirst)/1e9
    let snow = (dmax - dmin)/2
    let freq[slot] = fnow
    let swing[slot] = snow
    let supply[slot] = -iavg
    let output[slot] = (omax - omin)/2
    echo "$&code $&vnow $&fnow $&snow" >> vco_curve.txt
    destroy all
    let j = j + 1
  end
  let code = code + 1
end

* ------------------------------------------------------------------ range and overlap
let flow = vector(16)
let fmid = vector(16)
let fhigh = vector(16)
let k = 0
while k lt 16
  let flow[k] = freq[k*ngrid]
  let fmid[k] = freq[k*ngrid + 1]
  let fhigh[k] = freq[k*ngrid + 2]
  let k = k + 1
end
let fmin_ghz = vecmin(flow)
let fmax_ghz = vecmax(fhigh)
let overlap = vector(15)
let k = 0
while k lt 15
  let overlap[k] = 100*(fhigh[k+1] - flow[k])/(fmid[k] - fmid[k+1])
  let k = k + 1
end
let overlap_pct = vecmin(overlap)
let swing_min_v = vecmin(swing)
let swing_max_v = vecmax(swing)
let output_min_v = vecmin(output)

* ------------------------------------------------------------------ band and vctrl for 4.0 and 4.2 GHz
* vctrl by linear interpolation on the three points of the band nearest at 0.6 V
let target = vector(2)*0.2 + 4.0
let bandat = vector(2)
let vctrlat = vector(2)
let t = 0
while t lt 2
  let best = 0
  let k = 1
  while k lt 16
    if abs(fmid[k] - target[t]) lt abs(fmid[best] - target[t])
      let best = k
    end
    let k = k + 1
  end
  if target[t] lt fmid[best]
    let vfound = 0.35 + 0.25*(target[t] - flow[best])/(fmid[best] - flow[best])
  else
    let vfound = 0.6 + 0.25*(target[t] - fmid[best])/(fhigh[best] - fmid[best])
  end
  let bandat[t] = best
  let vctrlat[t] = vfound
  let t = t + 1
end

* ------------------------------------------------------------------ Kvco at 4.0 GHz
let best = bandat[0]
alter eband3 gain = floor(best/8)
alter eband2 gain = floor(best/4) - 2*floor(best/8)
alter eband1 gain = floor(best/2) - 2*floor(best/4)
alter eband0 gain = best - 2*floor(best/2)
let fside = vector(2)
let side = 0
while side lt 2
  let vnow = vctrlat[0] + 0.1*side - 0.05
  alter vctl dc = vnow
  tran 4p $&tstop 0 4p
  let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran tfirst when vdiff=0 rise=1 from=$&tbegin
  meas tran tlast  when vdiff=0 rise=7 from=$&tbegin
  let fside[side] = 6/(tlast - tfirst)/1e9
  destroy all
  let side = side + 1
end
let kvco_mhz_per_v = 1000*(fside[1] - fside[0])/0.1

* ------------------------------------------------------------------ control node capacitance
* Charge taken by vctrl after a +-10 mV step at 0.6 V, less the bench's own cfilter.
alter vctl dc = 0.6
let charge = vector(2)
let side = 0
while side lt 2
  let height = 0.02*side - 0.01
  alter vstep pulse = [ 0 $&height 2.4n 20p 20p 10n 20n ]
  tran 4p $&tstop 0 4p
  meas tran qstep integ vctl#branch from=2.3n to=$&tstop
  let charge[side] = -qstep
  destroy all
  let side = side + 1
end
alter vstep pulse = [ 0 0 2.4n 20p 20p 10n 20n ]
let cvctrl_pf = 1e12*(charge[1] - charge[0])/0.02 - 0.1

* ------------------------------------------------------------------ supply current split
* The buffer's share is the drop when its tail reference is removed, so its 30 uA input
* bias divider is counted with the core.
let current = vector(2)
tran 4p $&tstop 0 4p
meas tran iall avg vdd#branch from=$&tbegin to=$&tstop
let current[0] = -iall
destroy all
alter ibias_b dc = 0
tran 4p $&tstop 0 4p
meas tran icore avg vdd#branch from=$&tbegin to=$&tstop
let current[1] = -icore
destroy all
let ivco_ma = 1000*current[1]
let ibuf_ma = 1000*(current[0] - current[1])

* ------------------------------------------------------------------ figures
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "swing_min_v = $&swing_min_v"
echo "swing_max_v = $&swing_max_v"
echo "output_min_v = $&output_min_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "cvctrl_pf = $&cvctrl_pf"
echo "ivco_ma = $&ivco_ma"
echo "ibuf_ma = $&ibuf_ma"
let code_4g0 = bandat[0]
let vctrl_4g0_v = vctrlat[0]
let code_4g2 = bandat[1]
let vctrl_4g2_v = vctrlat[1]
echo "code_4g0 = $&code_4g0"
echo "vctrl_4g0_v = $&vctrl_4g0_v"
echo "code_4g2 = $&code_4g2"
echo "vctrl_4g2_v = $&vctrl_4g2_v"
let k = 0
foreach name f_code0_ghz f_code1_ghz f_code2_ghz f_code3_ghz f_code4_ghz f_code5_ghz f_code6_ghz f_code7_ghz f_code8_ghz f_code9_ghz f_code10_ghz f_code11_ghz f_code12_ghz f_code13_ghz f_code14_ghz f_code15_ghz
  let fk = fmid[k]
  echo "$name = $&fk"
  let k = k + 1
end
.endc
.end
