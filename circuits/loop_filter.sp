* ==============================================================================
* loop_filter.sp  passive loop filter with ripple pole
* ==============================================================================

.subckt loop_filter out c1 vctrl vss

* zero and integrating capacitor
xr1   out   c1    vss  rppd      w=1u     l=13.36u  b=0  $ 3.5 kohm, matched to the pump reference
xc1a  c1    vss        cap_cmim  w=70.7u  l=70.7u        $ 7.5 pF, four make C1 of 30 pF
xc1b  c1    vss        cap_cmim  w=70.7u  l=70.7u
xc1c  c1    vss        cap_cmim  w=70.7u  l=70.7u
xc1d  c1    vss        cap_cmim  w=70.7u  l=70.7u

* pump node
xc2   out   vss        cap_cmim  w=20u    l=20u          $ 0.6 pF

* ripple pole
xr3   out   vctrl vss  rppd      w=1u     l=8.33u   b=0  $ 2.2 kohm
xc3   vctrl vss        cap_cmim  w=9.3u   l=9.3u         $ 0.13 pF, the varactor node adds 0.27 pF

.ends loop_filter
