oscillator bench: band curves, range, overlap, centring, Kvco and device voltage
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
* The tank is held 32 mV apart about its own common mode during the operating point, and
* the coil current released at t = 0 starts the oscillation near its final swing. vcm is
* read from an operating point first, because the tank sits below vdd by the drop across
* the centre-tap feed and a wrong value would shift the AC-coupled varactor gates for
* tens of ns.
.param vcm=1.0
.ic v(xvco.tank_p)={vcm+0.016} v(xvco.tank_n)={vcm-0.016}

* ==============================================================================
* Band k spans f_k(0.35 V) to f_k(0.85 V), and code k+1 has one LSB more capacitance.
*   overlap_k   = f_(k+1)(0.85 V) - f_k(0.35 V), the span that both bands reach
*   step_k      = f_k(0.6 V) - f_(k+1)(0.6 V)
*   overlap_pct = 100 * min over k = 0..14 of overlap_k / step_k
*   centring_k  = 100 * (f_k(0.6 V) - f_k(0.35 V)) / (f_k(0.85 V) - f_k(0.35 V))
* Kvco curves are taken on 11 points from 0.35 to 0.85 V in the bands nearest to 4.0 and
* 4.2 GHz at 0.6 V, by central differences (one-sided at the ends).
*   kvco_spread_pct = 100 * max over both bands and vctrl 0.45..0.75 V of
*                     |Kvco(vctrl)/Kvco(0.6 V) - 1|
* vmax_device_v is the largest magnitude over every terminal pair (gate, drain, source,
* bulk) of every core, bank and buffer device, over the settled part of every run.
* kvco_mhz_per_v is the slope over vctrl +-50 mV around the point where the band nearest
* to 4.0 GHz at 0.6 V reaches 4.0 GHz.
* ==============================================================================
.control
set num_threads=1
let vgrid = vector(3)*0.25 + 0.35
let ngrid = length(vgrid)
let kgrid = vector(11)*0.05 + 0.35
let nkv = length(kgrid)
let nband = 16*ngrid
let nrun = nband + 2*nkv
let freq = vector(nband)*0
let swing = vector(nband)*0
let supply = vector(nband)*0
let output = vector(nband)*0
let kfreq = vector(2*nkv)*0
let stress = vector(nrun)*0
let vpair = vector(88)*0
let flow = vector(16)
let fmid = vector(16)
let fhigh = vector(16)
let target = vector(2)*0.2 + 4.0
let bandat = vector(2)
let vctrlat = vector(2)
let tstop = 4.8e-9
let tbegin = 2.5e-9
echo "code vctrl_v freq_ghz swing_v" > vco_curve.txt
echo "code vctrl_v freq_ghz kvco_mhz_per_v" > vco_kvco.txt

* ------------------------------------------------------------------ tank common mode
op
let vop = v(xvco.tank_p)
set tank_cm = "$&vop"
destroy all
alterparam vcm = $tank_cm
reset
let tank_cm_v = $tank_cm

* ------------------------------------------------------------------ band curves, then Kvco curves
let run = 0
while run lt nrun
  if run lt nband
    let code = floor(run/ngrid)
    let vnow = vgrid[run - code*ngrid]
  else
    if run = nband

* band and vctrl for 4.0 and 4.2 GHz, by linear interpolation on the three points of
* the band nearest at 0.6 V
      let k = 0
      while k lt 16
        let flow[k] = freq[k*ngrid]
        let fmid[k] = freq[k*ngrid + 1]
        let fhigh[k] = freq[k*ngrid + 2]
        let k = k + 1
      end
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
    end
    let slot = run - nband
    let t = floor(slot/nkv)
    let code = bandat[t]
    let vnow = kgrid[slot - t*nkv]
  end
  alter eband3 gain = floor(code/8)
  alter eband2 gain = floor(code/4) - 2*floor(code/8)
  alter eband1 gain = floor(code/2) - 2*floor(code/4)
  alter eband0 gain = code - 2*floor(code/2)
  alter vctl dc = vnow
  tran 4p $&tstop 0 4p
  let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran tfirst when vdiff=0 rise=1 from=$&tbegin
  meas tran tlast  when vdiff=0 rise=7 from=$&tbegin
  let fnow = 6/(tlast - tfirst)/1e9

* terminal pairs, settled part only
  let window = time ge tbegin
  * core devices
  let vpair[0] = vecmax(abs(v(ibias_vco))*window)
  let vpair[1] = vecmax(abs(v(xvco.xcore.gate_t) - v(xvco.xcore.tail))*window)
  let vpair[2] = vecmax(abs(v(xvco.xcore.tail))*window)
  let vpair[3] = vecmax(abs(v(xvco.xcore.gate_t))*window)
  let vpair[4] = vecmax(abs(v(xvco.tank_n) - v(xvco.tank_p))*window)
  let vpair[5] = vecmax(abs(v(xvco.tank_p) - v(xvco.xcore.tail))*window)
  let vpair[6] = vecmax(abs(v(xvco.tank_p))*window)
  let vpair[7] = vecmax(abs(v(xvco.tank_n) - v(xvco.xcore.tail))*window)
  let vpair[8] = vecmax(abs(v(xvco.tank_n))*window)
  let vpair[9] = vecmax(abs(v(vctrl) - v(xvco.xcore.gate_hp))*window)
  let vpair[10] = vecmax(abs(v(vctrl))*window)
  let vpair[11] = vecmax(abs(v(xvco.xcore.gate_hp))*window)
  let vpair[12] = vecmax(abs(v(vctrl) - v(xvco.xcore.gate_hn))*window)
  let vpair[13] = vecmax(abs(v(xvco.xcore.gate_hn))*window)
  let vpair[14] = vecmax(abs(v(vctrl) - v(xvco.xcore.gate_lp))*window)
  let vpair[15] = vecmax(abs(v(xvco.xcore.gate_lp))*window)
  let vpair[16] = vecmax(abs(v(vctrl) - v(xvco.xcore.gate_ln))*window)
  let vpair[17] = vecmax(abs(v(xvco.xcore.gate_ln))*window)
  let vpair[18] = vecmax(abs(v(ibias_vco) - v(xvco.xcore.mirror))*window)
  let vpair[19] = vecmax(abs(v(xvco.xcore.mirror))*window)
  let vpair[20] = vecmax(abs(v(vdd) - v(xvco.xcore.mirror))*window)
  let vpair[21] = vecmax(abs(v(xvco.xcore.mirror) - v(xvco.xcore.vbias_hi))*window)
  let vpair[22] = vecmax(abs(v(vdd) - v(xvco.xcore.vbias_hi))*window)
  let vpair[23] = vecmax(abs(v(xvco.xcore.vdiode) - v(xvco.xcore.vtc_lo))*window)
  let vpair[24] = vecmax(abs(v(xvco.xcore.vdiode))*window)
  let vpair[25] = vecmax(abs(v(xvco.xcore.vtc_lo))*window)
  * bank devices
  let vpair[26] = vecmax(abs(v(band3) - v(xvco.xbank.plate3_p))*window)
  let vpair[27] = vecmax(abs(v(xvco.xbank.plate3_n) - v(xvco.xbank.plate3_p))*window)
  let vpair[28] = vecmax(abs(v(xvco.xbank.plate3_p))*window)
  let vpair[29] = vecmax(abs(v(band3) - v(xvco.xbank.plate3_n))*window)
  let vpair[30] = vecmax(abs(v(band3))*window)
  let vpair[31] = vecmax(abs(v(xvco.xbank.plate3_n))*window)
  let vpair[32] = vecmax(abs(v(band3) - v(xvco.xbank.band3_n))*window)
  let vpair[33] = vecmax(abs(v(xvco.xbank.band3_n) - v(xvco.xbank.vplate))*window)
  let vpair[34] = vecmax(abs(v(vdd) - v(xvco.xbank.band3_n))*window)
  let vpair[35] = vecmax(abs(v(band3) - v(xvco.xbank.vplate))*window)
  let vpair[36] = vecmax(abs(v(band3) - v(vdd))*window)
  let vpair[37] = vecmax(abs(v(vdd) - v(xvco.xbank.vplate))*window)
  let vpair[38] = vecmax(abs(v(xvco.xbank.band3_n))*window)
  let vpair[39] = vecmax(abs(v(band2) - v(xvco.xbank.plate2_p))*window)
  let vpair[40] = vecmax(abs(v(xvco.xbank.plate2_n) - v(xvco.xbank.plate2_p))*window)
  let vpair[41] = vecmax(abs(v(xvco.xbank.plate2_p))*window)
  let vpair[42] = vecmax(abs(v(band2) - v(xvco.xbank.plate2_n))*window)
  let vpair[43] = vecmax(abs(v(band2))*window)
  let vpair[44] = vecmax(abs(v(xvco.xbank.plate2_n))*window)
  let vpair[45] = vecmax(abs(v(band2) - v(xvco.xbank.band2_n))*window)
  let vpair[46] = vecmax(abs(v(xvco.xbank.band2_n) - v(xvco.xbank.vplate))*window)
  let vpair[47] = vecmax(abs(v(vdd) - v(xvco.xbank.band2_n))*window)
  let vpair[48] = vecmax(abs(v(band2) - v(xvco.xbank.vplate))*window)
  let vpair[49] = vecmax(abs(v(band2) - v(vdd))*window)
  let vpair[50] = vecmax(abs(v(xvco.xbank.band2_n))*window)
  let vpair[51] = vecmax(abs(v(band1) - v(xvco.xbank.plate1_p))*window)
  let vpair[52] = vecmax(abs(v(xvco.xbank.plate1_n) - v(xvco.xbank.plate1_p))*window)
  let vpair[53] = vecmax(abs(v(xvco.xbank.plate1_p))*window)
  let vpair[54] = vecmax(abs(v(band1) - v(xvco.xbank.plate1_n))*window)
  let vpair[55] = vecmax(abs(v(band1))*window)
  let vpair[56] = vecmax(abs(v(xvco.xbank.plate1_n))*window)
  let vpair[57] = vecmax(abs(v(band1) - v(xvco.xbank.band1_n))*window)
  let vpair[58] = vecmax(abs(v(xvco.xbank.band1_n) - v(xvco.xbank.vplate))*window)
  let vpair[59] = vecmax(abs(v(vdd) - v(xvco.xbank.band1_n))*window)
  let vpair[60] = vecmax(abs(v(band1) - v(xvco.xbank.vplate))*window)
  let vpair[61] = vecmax(abs(v(band1) - v(vdd))*window)
  let vpair[62] = vecmax(abs(v(xvco.xbank.band1_n))*window)
  let vpair[63] = vecmax(abs(v(band0) - v(xvco.xbank.plate0_p))*window)
  let vpair[64] = vecmax(abs(v(xvco.xbank.plate0_n) - v(xvco.xbank.plate0_p))*window)
  let vpair[65] = vecmax(abs(v(xvco.xbank.plate0_p))*window)
  let vpair[66] = vecmax(abs(v(band0) - v(xvco.xbank.plate0_n))*window)
  let vpair[67] = vecmax(abs(v(band0))*window)
  let vpair[68] = vecmax(abs(v(xvco.xbank.plate0_n))*window)
  let vpair[69] = vecmax(abs(v(band0) - v(xvco.xbank.band0_n))*window)
  let vpair[70] = vecmax(abs(v(xvco.xbank.band0_n) - v(xvco.xbank.vplate))*window)
  let vpair[71] = vecmax(abs(v(vdd) - v(xvco.xbank.band0_n))*window)
  let vpair[72] = vecmax(abs(v(band0) - v(xvco.xbank.vplate))*window)
  let vpair[73] = vecmax(abs(v(band0) - v(vdd))*window)
  let vpair[74] = vecmax(abs(v(xvco.xbank.band0_n))*window)
  * buffer devices
  let vpair[75] = vecmax(abs(v(out_n) - v(xvco.xbuffer.gate_p))*window)
  let vpair[76] = vecmax(abs(v(out_n) - v(xvco.xbuffer.tail))*window)
  let vpair[77] = vecmax(abs(v(out_n))*window)
  let vpair[78] = vecmax(abs(v(xvco.xbuffer.gate_p) - v(xvco.xbuffer.tail))*window)
  let vpair[79] = vecmax(abs(v(xvco.xbuffer.gate_p))*window)
  let vpair[80] = vecmax(abs(v(xvco.xbuffer.tail))*window)
  let vpair[81] = vecmax(abs(v(out_p) - v(xvco.xbuffer.gate_n))*window)
  let vpair[82] = vecmax(abs(v(out_p) - v(xvco.xbuffer.tail))*window)
  let vpair[83] = vecmax(abs(v(out_p))*window)
  let vpair[84] = vecmax(abs(v(xvco.xbuffer.gate_n) - v(xvco.xbuffer.tail))*window)
  let vpair[85] = vecmax(abs(v(xvco.xbuffer.gate_n))*window)
  let vpair[86] = vecmax(abs(v(ibias_buf))*window)
  let vpair[87] = vecmax(abs(v(ibias_buf) - v(xvco.xbuffer.tail))*window)
  let stress[run] = vecmax(vpair)

  if run lt nband
    meas tran dmax max vdiff from=$&tbegin to=$&tstop
    meas tran dmin min vdiff from=$&tbegin to=$&tstop
    meas tran iavg avg vdd#branch from=$&tbegin to=$&tstop
    let vout = v(out_p) - v(out_n)
    meas tran omax max vout from=$&tbegin to=$&tstop
    meas tran omin min vout from=$&tbegin to=$&tstop
    let snow = (dmax - dmin)/2
    let freq[run] = fnow
    let swing[run] = snow
    let supply[run] = -iavg
    let output[run] = (omax - omin)/2
    echo "$&code $&vnow $&fnow $&snow" >> vco_curve.txt
  else
    let kfreq[run - nband] = fnow
  end
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------ range, overlap and centring
let fmin_ghz = vecmin(flow)
let fmax_ghz = vecmax(fhigh)
let overlap = vector(15)
let k = 0
while k lt 15
  let overlap[k] = 100*(fhigh[k+1] - flow[k])/(fmid[k] - fmid[k+1])
  let k = k + 1
end
let overlap_pct = vecmin(overlap)
let centring = 100*(fmid - flow)/(fhigh - flow)
let centring_min_pct = vecmin(centring)
let centring_max_pct = vecmax(centring)
let swing_min_v = vecmin(swing)
let swing_max_v = vecmax(swing)
let output_min_v = vecmin(output)
let vmax_device_v = vecmax(stress)

* ------------------------------------------------------------------ Kvco curves and spread
let kvco = vector(2*nkv)*0
let spread = vector(2)*0
let t = 0
while t lt 2
  let code = bandat[t]
  let j = 0
  while j lt nkv
    let lo = j - (j gt 0)
    let hi = j + (j lt nkv - 1)
    let kvco[t*nkv + j] = 1000*(kfreq[t*nkv + hi] - kfreq[t*nkv + lo])/(kgrid[hi] - kgrid[lo])
    let vnow = kgrid[j]
    let fnow = kfreq[t*nkv + j]
    let know = kvco[t*nkv + j]
    echo "$&code $&vnow $&fnow $&know" >> vco_kvco.txt
    let j = j + 1
  end
  let kmid = kvco[t*nkv + 5]
  let j = 2
  while j le 8
    let dev = 100*abs(kvco[t*nkv + j]/kmid - 1)
    if dev gt spread[t]
      let spread[t] = dev
    end
    let j = j + 1
  end
  let t = t + 1
end
let kvco_spread_pct = vecmax(spread)
let kvco_4g0_mid = kvco[5]
let kvco_4g2_mid = kvco[nkv + 5]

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
echo "centring_min_pct = $&centring_min_pct"
echo "centring_max_pct = $&centring_max_pct"
echo "kvco_spread_pct = $&kvco_spread_pct"
echo "kvco_4g0_mid_mhz_per_v = $&kvco_4g0_mid"
echo "kvco_4g2_mid_mhz_per_v = $&kvco_4g2_mid"
echo "vmax_device_v = $&vmax_device_v"
echo "tank_cm_v = $&tank_cm_v"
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
