coeur-lock behavioural loop, 0.5 ns reference phase step at 4.0 GHz
* ==============================================================================
* loop_behavioural.sp  behavioural loop, reference phase step
* ==============================================================================

* loop values
.param ratio   = 20
.param fout    = 4.0e9
.param kvco    = 300e6
.param vlock   = 0.60
.param icp     = 1.0e-3
.param r1      = 3.5k
.param c1      = 30p
.param c2      = 0.6p
.param r3      = 2.2k
.param c3      = 0.4p
.param treset  = 150p
.param tstep   = 100n
.param dphase  = 0.5n
.param tref    = 5n
.param tstop   = 900n
.param vdd     = 1.2

* ------------------------------------------------------------------ reference
* The step is made by switching between two sources, one 0.5 ns later.
vearly  early 0 pulse(0 {vdd} {tref/2}         30p 30p {tref/2-30p} {tref})
vlate   late  0 pulse(0 {vdd} {tref/2+dphase}  30p 30p {tref/2-30p} {tref})
bref    ref   0 v = time < tstep ? v(early) : v(late)

* ------------------------------------------------------------------ oscillator and divider
* Excess phase in oscillator cycles. The divider's rising edges start aligned with
* the reference, and its 0.4 ns delay (about 1 degree at 8 MHz) is left out.
bphase  0 phase i = kvco*(v(vctrl)-vlock)
cphase  phase 0 1
bdiv    fdiv 0 v = vdd/2*(1 + tanh(10*sin(2*pi*(fout*(time-tref/2) + v(phase))/ratio)))

* ------------------------------------------------------------------ phase detector
aref    [ref]  [refd] tobits
adiv    [fdiv] [divd] tobits
aup     high refd low reset up   upb flop
adn     high divd low reset dn   dnb flop
aand    [up dn] reset delay
ahigh   high tie1
alow    low  tie0
aback   [up dn] [upa dna] toanalog

.model tobits   adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model flop     d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model delay    d_and(rise_delay={treset} fall_delay=10p)
.model tie1     d_pullup
.model tie0     d_pulldown

* ------------------------------------------------------------------ pump and filter
bpump   0 out i = icp*(v(upa)-v(dna))
cc2     out   0     {c2}
rr1     out   c1    {r1}
cc1     c1    0     {c1}
rr3     out   vctrl {r3}
cc3     vctrl 0     {c3}

.ic v(out)={vlock} v(c1)={vlock} v(vctrl)={vlock} v(phase)=0

.option method=trap
.tran 5p {tstop} 0 5p uic

.meas tran vctrl_end avg v(vctrl) from={tstop-100n} to={tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(fdiv)
.endc

.end
