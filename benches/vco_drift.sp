oscillator drift bench: vctrl after supply and temperature change in a stored band
* ==============================================================================
* vco_drift.sp  tuning margin after supply and temperature drift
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
* The band sources follow vdd with a gain of 0 or 1.
vctl     vctl_s  0       0.6
rctl     vctl_s  vctrl   1k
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
* vcm is the tank common mode from an operating point at each supply and temperature.
.param vcm=1.0
.ic v(xvco.tank_p)={vcm+0.016} v(xvco.tank_n)={vcm-0.016}

* ==============================================================================
* Case a starts at 1.14 V and -40 C and ends at 1.26 V and 125 C, case b the reverse.
* At the start the band is the one nearest to the target at vctrl 0.6 V, as the band
* search stores it, and vctrl is searched (secant, four runs) to the target. At the end
* the band is kept and vctrl is searched again from the start value.
*   vctrl_margin_v = min over cases and targets of the distance of the end vctrl to the
*   nearer window edge, 0.35 V or 0.85 V (negative outside the window)
* ==============================================================================
.control
set num_threads=1
save v(xvco.tank_p) v(xvco.tank_n)
let supplies = vector(2)
let temps = vector(2)
let fcode = vector(16)
let state = vector(8)
let margins = vector(4)
let vstart = vector(4)
let vend = vector(4)
let bands = vector(4)

let case = 0
while case lt 2
  let tgt = 0
  while tgt lt 2
    let target = 4.0 + 0.2*tgt
    let slot = 2*case + tgt
    let supplies[0] = 1.14 + 0.12*case
    let supplies[1] = 1.26 - 0.12*case
    let temps[0] = -40 + 165*case
    let temps[1] = 125 - 165*case

* ------------------------------------------------------------------ start condition, band search
    let vnew = supplies[0]
    let tnew = temps[0]
* The temperature is set after reset, because reset restores the deck's own.
    alterparam vdd = $&vnew
    reset
    option temp = $&tnew
    op
    let vop = v(xvco.tank_p)
    set tank_cm = "$&vop"
    destroy all
    alterparam vcm = $tank_cm
    reset
    option temp = $&tnew
    let fcode = vector(16)*0
    let low = 0
    let high = 15
    let probes = 0
    while probes lt 6
      if high - low gt 1
        let code = floor((low + high)/2)
      else
        if fcode[low] = 0
          let code = low
        else
          let code = high
        end
      end
      if fcode[code] = 0
        alter eband3 gain = floor(code/8)
        alter eband2 gain = floor(code/4) - 2*floor(code/8)
        alter eband1 gain = floor(code/2) - 2*floor(code/4)
        alter eband0 gain = code - 2*floor(code/2)
        alter vctl dc = 0.6
        tran 4p 4.8n 0 4p
        let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
        meas tran tfirst when vdiff=0 rise=1 from=2.5n
        meas tran tlast  when vdiff=0 rise=7 from=2.5n
        let fcode[code] = 6/(tlast - tfirst)/1e9
        destroy all
      end
      if high - low gt 1
        if fcode[code] gt target
          let low = code
        else
          let high = code
        end
      end
      let probes = probes + 1
    end
    if abs(fcode[low] - target) lt abs(fcode[high] - target)
      let band = low
    else
      let band = high
    end
    let bands[slot] = band

* ------------------------------------------------------------------ vctrl search, start then end
    let vtry = 0.6
    let ftry = fcode[band]
    let slope = 0.25
    let leg = 0
    while leg lt 2
      if leg = 1
        let vnew = supplies[1]
        let tnew = temps[1]
        alterparam vdd = $&vnew
        reset
        option temp = $&tnew
        op
        let vop = v(xvco.tank_p)
        set tank_cm = "$&vop"
        destroy all
        alterparam vcm = $tank_cm
        reset
        option temp = $&tnew
        let slope = 0.25
      end
      alter eband3 gain = floor(band/8)
      alter eband2 gain = floor(band/4) - 2*floor(band/8)
      alter eband1 gain = floor(band/2) - 2*floor(band/4)
      alter eband0 gain = band - 2*floor(band/2)
      let step = 0
      while step lt 4
        if step gt 0 | leg = 1
          let vrun = vtry
          if step gt 0
            let vrun = vtry + (target - ftry)/slope
          end
          let vrun = vrun*(vrun gt 0)*(vrun lt 1.2) + 1.2*(vrun ge 1.2)
          alter vctl dc = $&vrun
          tran 4p 4.8n 0 4p
          let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
          meas tran tfirst when vdiff=0 rise=1 from=2.5n
          meas tran tlast  when vdiff=0 rise=7 from=2.5n
          let state[0] = 6/(tlast - tfirst)/1e9
          destroy all
          let fnew = state[0]
          if step gt 0 & abs(vrun - vtry) gt 0.005
            let slope = (fnew - ftry)/(vrun - vtry)
          end
          let slope = slope*(slope gt 0.05) + 0.05*(slope le 0.05)
          let vtry = vrun
          let ftry = fnew
        end
        let step = step + 1
      end
      let vfinal = vtry + (target - ftry)/slope
      if leg = 0
        let vstart[slot] = vfinal
      else
        let vend[slot] = vfinal
      end
      let leg = leg + 1
    end
    let lowside = vend[slot] - 0.35
    let highside = 0.85 - vend[slot]
    let margins[slot] = lowside*(lowside lt highside) + highside*(lowside ge highside)
    let tgt = tgt + 1
  end
  let case = case + 1
end

* ------------------------------------------------------------------ figures
let k = 0
foreach name a_4g0 a_4g2 b_4g0 b_4g2
  let bandk = bands[k]
  let startk = vstart[k]
  let endk = vend[k]
  let margink = margins[k]
  echo "band_$name = $&bandk"
  echo "vctrl_start_$name = $&startk"
  echo "vctrl_end_$name = $&endk"
  echo "margin_$name = $&margink"
  let k = k + 1
end
let vctrl_margin_v = vecmin(margins)
echo "vctrl_margin_v = $&vctrl_margin_v"
.endc
.end
