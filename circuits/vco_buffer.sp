* ==============================================================================
* vco_buffer.sp  CML buffer between tank and divider
* ==============================================================================

.subckt vco_buffer in_p in_n out_p out_n ibias vdd vss

* ------------------------------------------------------------------ input coupling
* The tank sits about 0.2 V below vdd behind the core's centre-tap resistor (1.01 V at
* tt, oscillator bench, schematic), so the pair gates are AC coupled and biased at 0.9 V.
xcin_p   in_p   gate_p         cap_cmim w=16u l=16u                       $ 0.39 pF, most of the tank swing reaches the gate
xcin_n   in_n   gate_n         cap_cmim w=16u l=16u
xrtop    vdd    vbias  vss     rppd w=0.5u l=20u                          $ 10 kohm, divider to 0.9 V
xrbot    vbias  vss    vss     rppd w=0.5u l=58u                          $ 30 kohm
xcbias   vbias  vss            cap_cmim w=20u l=20u                       $ 0.6 pF, AC ground for the gate resistors
xrg_p    gate_p vbias  vss     rppd w=0.5u l=38u                          $ 19 kohm, input pole far below 3.8 GHz
xrg_n    gate_n vbias  vss     rppd w=0.5u l=38u

* ------------------------------------------------------------------ pair and loads
xpair_p  out_n  gate_p tail vss sg13_lv_nmos w=48u l=0.13u ng=16          $ gm/ID 12 at 1 mA a side, tail headroom at ss
xpair_n  out_p  gate_n tail vss sg13_lv_nmos w=48u l=0.13u ng=16
xload_p  vdd    out_p  vss     rppd w=4u l=3u                             $ 212 ohm, 0.42 V single-ended swing at 2 mA
xload_n  vdd    out_n  vss     rppd w=4u l=3u

* ------------------------------------------------------------------ tail
xdiode   ibias  ibias  vss vss sg13_lv_nmos w=5.6u l=0.5u ng=4            $ 50 uA diode, unit of the tail mirror
xtail    tail   ibias  vss vss sg13_lv_nmos w=5.6u l=0.5u ng=4 m=40       $ 2.0 mA, gm/ID 12 for headroom at ss

* ------------------------------------------------------------------ estimated wire load
cw_gate_p gate_p vss 2f
cw_gate_n gate_n vss 2f
cw_vbias  vbias  vss 2f
cw_tail   tail   vss 2f
.ends vco_buffer
