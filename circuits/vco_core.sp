* ==============================================================================
* vco_core.sp  NMOS cross-coupled oscillator core with varactors
* ==============================================================================

.subckt vco_core tank_p tank_n tap vctrl ibias vdd vss

* ------------------------------------------------------------------ tail
xdiode   ibias  ibias  vss    vss  sg13_lv_nmos w=2.4u l=0.5u ng=2        $ 50 uA diode, unit of the tail mirror
xrfilt   ibias  gate_t vss         rppd w=0.5u l=20u                      $ 10 kohm with xcfilt, pole at 12 MHz
xcfilt   gate_t vss                cap_cmim w=30u l=30u                   $ 1.35 pF against tail noise
xtail    tail   gate_t vss    vss  sg13_lv_nmos w=2.4u l=0.5u ng=2 m=80   $ 4.0 mA, gm/ID 8, L for output resistance

* ------------------------------------------------------------------ cross-coupled pair
xpair_p  tank_p tank_n tail   vss  sg13_lv_nmos w=60u l=0.13u ng=24       $ gm/ID 10 at 2 mA, 3x start-up margin on Rp
xpair_n  tank_n tank_p tail   vss  sg13_lv_nmos w=60u l=0.13u ng=24

* ------------------------------------------------------------------ centre-tap feed
* The tail current drops 0.2 V across xrtap, so the tank sits below vdd. Without it the
* tank peaks at 1.78 V at fast, code 0, and the pair's drain to bulk passes 1.6 V.
xrtap    vdd    tap    vss         rppd w=30u l=5.5u                      $ 50 ohm, 0.13 mA/um
xctap    tap    vss                cap_cmim w=50u l=50u                   $ 3.75 pF, 5 ohm to the 2f common-mode current

* ------------------------------------------------------------------ varactors
* Both sections are AC coupled and their gates are biased from vbias_hi and vbias_lo
* instead of the tank common mode, so the tuning curve does not follow vdd. Section hi
* gives most of the tuning and centres each band on vctrl 0.6 V. Section lo only lifts
* the slope below 0.5 V.
xcc_hp   tank_p gate_hp            cap_cmim w=32u l=32u                   $ 1.5 pF, 90% of the varactor swing kept
xcc_hn   tank_n gate_hn            cap_cmim w=32u l=32u
xcc_lp   tank_p gate_lp            cap_cmim w=32u l=32u
xcc_ln   tank_n gate_ln            cap_cmim w=32u l=32u
xrg_hp   gate_hp vbias_hi vss      rppd w=0.5u l=38u                      $ 19 kohm, 1% of the tank loss
xrg_hn   gate_hn vbias_hi vss      rppd w=0.5u l=38u
xrg_lp   gate_lp vbias_lo vss      rppd w=0.5u l=38u
xrg_ln   gate_ln vbias_lo vss      rppd w=0.5u l=38u
xvar_hp  vctrl  gate_hp vctrl vss  sg13_lv_nmos w=24u l=0.5u ng=12 rfmode=1   $ 0.27 pF on vctrl in all, L 0.5u for C ratio
xvar_hn  vctrl  gate_hn vctrl vss  sg13_lv_nmos w=24u l=0.5u ng=12 rfmode=1
xvar_lp  vctrl  gate_lp vctrl vss  sg13_lv_nmos w=6u l=0.5u ng=3 rfmode=1      $ a quarter of hi, more moves the band centre lower
xvar_ln  vctrl  gate_ln vctrl vss  sg13_lv_nmos w=6u l=0.5u ng=3 rfmode=1

* ------------------------------------------------------------------ varactor gate bias
* A 25 uA copy of the flat reference runs down rppd into two stacked NMOS diodes. Their
* -0.6 mV/K slope follows the varactor threshold, so the tuning curve holds over
* temperature. At slow xpsource is left with 0.1 V and passes about 20 uA, so vbias_hi
* stays near 1.04 V there. Higher gate bias would centre the bands better but is not
* available from 1.14 V, and at fast the gate peak would pass 1.6 V.
xsink    mirror  ibias  vss   vss  sg13_lv_nmos w=1.2u l=0.5u ng=1        $ half of xdiode, 25 uA
xpdiode  mirror  mirror vdd   vdd  sg13_lv_pmos w=40u l=1u ng=8           $ deep weak inversion for headroom at slow
xpsource vbias_hi mirror vdd  vdd  sg13_lv_pmos w=40u l=1u ng=8
xrhi     vbias_hi vbias_lo vss     rppd w=0.5u l=17u                      $ 8.8 kohm, 0.22 V between the sections
xrlo     vbias_lo vdiode   vss     rppd w=0.5u l=7.3u                     $ 3.9 kohm, lifts both sections by 0.1 V
xntc_hi  vdiode  vdiode  vtc_lo vss  sg13_lv_nmos w=8u l=1u ng=2       $ -0.3 mV/K each at 25 uA
xntc_lo  vtc_lo  vtc_lo  vss    vss  sg13_lv_nmos w=8u l=1u ng=2
xchi     vbias_hi vss              cap_cmim w=30u l=30u                   $ 1.35 pF, filters the bias noise
xclo     vbias_lo vss              cap_cmim w=30u l=30u

* ------------------------------------------------------------------ estimated wire load
cw_tail     tail     vss 2f
cw_gate_t   gate_t   vss 2f
cw_gate_hp  gate_hp  vss 2f
cw_gate_hn  gate_hn  vss 2f
cw_gate_lp  gate_lp  vss 2f
cw_gate_ln  gate_ln  vss 2f
cw_mirror   mirror   vss 2f
cw_vbias_hi vbias_hi vss 2f
cw_vbias_lo vbias_lo vss 2f
cw_vdiode   vdiode   vss 2f
cw_vtc_lo   vtc_lo   vss 2f
.ends vco_core
