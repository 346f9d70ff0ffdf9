.. ==============================================================================
.. failures.rst  design failures met, with cause and fix
.. ==============================================================================

======================
coeur-lock failure log
======================

Each entry gives a design failure that was met, its cause and its fix. The
figures in the entries come from the block benches and loop runs of the
schematic at typical, unless an entry names another corner, and were taken
while the fault was present.

1. Oscillator
=============

1.1 Varactors sized to the plan overloaded the control node
-----------------------------------------------------------

Varactors sized for the planned 150 MHz band (L 0.25 um, 76 um a section)
loaded vctrl with 0.64 pF against the 0.3 pF limit. At the tank swing the
inversion charge seen from vctrl is spread over the cycle, so only about
100 MHz of band fits in 0.27 pF. The varactors were resized at L 0.5 um,
which gives the most tuning per control-node capacitance, and Kvco came down
to about 240 MHz/V at typical.

1.2 Varactor gates on the tank made the frequency follow vdd
------------------------------------------------------------

With the gates at vdd through the coil's centre tap, the vctrl that the loop
needs moved 0.17 to 0.19 V between 1.14 V at -40 C and 1.26 V at 125 C, which
left 0.025 V of margin to the window. The gates were AC-coupled through
cap_cmim and biased from the flat reference current, so the frequency no
longer depends on vdd. The shift fell to 0.033 V and the margin rose to
0.185 V (drift bench, schematic, typical models).

1.3 The first varactor bias did not follow temperature
------------------------------------------------------

One NMOS diode over 32 kohm of rppd gave a flat bias, because the resistor's
+170 ppm/K on the drop cancelled the diode's slope, and the varactor
threshold drift of about 25 MHz stayed. Two stacked diodes with 8.8 kohm
between the taps give the -0.6 mV/K that cancels it.

1.4 The buffer tail was short of current at slow
------------------------------------------------

At ss, 125 C and 1.14 V the buffer's tail node sat at 0.165 V and gave
1.57 mA instead of 2.0 mA. The pair and the tail were resized to gm/ID 12 and
the input bias was raised to 0.9 V, which gives 1.87 mA at slow.

1.5 Bench faults that gave wrong figures without an error
---------------------------------------------------------

In an ngspice control block, ``<`` and ``>`` on ``let`` and ``if`` lines are
read as redirections, so comparisons gave wrong overlap and margin figures
with no message. They were replaced by ``lt`` and ``gt``. ``set temp`` had no
effect, because ``reset`` restores the deck's own temperature, so ``option
temp`` is now set after ``reset``. A start with ``uic`` left the varactor
coupling nodes settling for 30 ns, so the bench now solves the operating
point and starts the tank with a 32 mV initial condition.

1.6 The tank drove the core pair past the 1.6 V device limit
------------------------------------------------------------

With the coil's centre tap on vdd the tank peaked at 1.78 V at fast, code 0
and vctrl 0.85 V. The pair's drain to bulk passed the 1.6 V that the lv model
cards give, and the off bank plates, biased at vdd, reached 1.70 V. ngspice
flags neither. A 50 ohm rppd feed now drops the 4 mA tail current from vdd
to the tap, which puts the tank common mode at 1.01 V at typical, 0.94 V at
slow and 1.08 V at fast, and the bank inverters run from 0.7 of vdd. The
largest terminal voltage is now 1.56 V at fast (vco bench, schematic).

1.7 A start-up kick about vdd skewed the band curves
----------------------------------------------------

Once the tank sat 0.2 V below vdd, an initial condition of vdd plus and minus
16 mV made the tank fall 0.2 V after release. The varactor coupling
capacitors passed about -0.18 V to the gates, which the 19 kohm gate
resistors restore only in about 30 ns. In the 4.8 ns runs band 9 read 31 MHz
high at 0.6 V and centring read 78% instead of 56% (tt). The oscillator and
drift benches and the model's fit decks now read the tank common mode from an
operating point and set the kick about it.

1.8 Kvco cannot be held flat to 0.75 V under the device limit (open)
--------------------------------------------------------------------

The upper part of the window needs a varactor section whose C-V step sits near
0.72 V, which needs a gate bias near 1.3 V. A 1.14 V supply cannot give that
at slow, and at fast the gate peak would pass 1.6 V. Three sections from ideal
sources gave 21.6% at tt, a third section at vdd behind 140 fF gave 26.2% at
slow with the control node at 0.31 to 0.36 pF, and a top section behind
300 fF gave 37.7%. The bands are centred at 46 to 57% at every corner, and
Kvco still falls 29 to 33% from 0.6 to 0.75 V (vco bench, schematic), so the
pump trim has to cover the local Kvco at the lock point.

1.9 Band centring at ss and −40 °C (open)
-----------------------------------------

At ss, 1.14 V and −40 °C with wcs passives 60.13% of one band's span lies
below vctrl 0.6 V against at most 60% (vco bench, make crossings,
schematic). No corner combines slow transistors with the cold end, and the
centring was not changed.

2. Divider
==========

2.1 Prescaler collapse when the tails were switched
---------------------------------------------------

Switching the end-of-cycle tails at their source pulled the shared bias line
and collapsed the always-on prescaler latches. The switches were moved to the
tail drain, the bias line got 400 fF, and the end-of-cycle latches got their
own clock coupling capacitors.

2.2 TSPC outputs kicked to mid-rail
-----------------------------------

The mod outputs of the TSPC cells float for half a period, and the drain
edges of the gating switches that they drive pulled mod3 to 0.35 V. Inverter
pairs now buffer the mod outputs.

2.3 Swallow input too weak at slow
----------------------------------

A wider device in parallel with latch 1's input could not override a weak
swallow signal at slow and 3.5 GHz. It was replaced by a series device on the
set side.

2.4 Swallow enable raced the tail turn-off
------------------------------------------

With the swallow enabled by lc, cell 2's prescaler glitched each time lc fell
and its tail turned off. The enable now comes from lp.

2.5 Cell 2 clock too weak
-------------------------

Clocked through coupling capacitors at about 0.1 V a side, cell 2 lost
regeneration at the gating edges and went metastable. Cell 1 now runs at
twice the unit current with its output latch at 1.5 times its other
latches, which is why the divider draws more than its budget.

2.6 mod2 return window
----------------------

A half-cycle timing model showed that the CMOS copy of mod2 had to return
within 0.8 input periods, which the converter cannot meet. Cell 2 runs on the
inverted clock with its output inverted, and the TSPC cells take fo from
latch 1, which moves the window to 0.9 to 1.9 input periods.

2.7 Retime flop never captured
------------------------------

The retime flop's reset device was driven by the inverted reset. Its gate now
takes rst.

2.8 Ratio 21 at 4.8 GHz counted 20
----------------------------------

Latch 3 of cell 1 took mi from the CMOS copy of mod2, which crossed 0.6 V at
12.96 ns while the sampling window closed at 13.07 ns (tt, 4.8 GHz), so the
latch only began to flip. Cell 1 now takes mi straight from cell 2's latch 3
as a CML pair, and the stacked set path of the gated AND latch is twice as
wide. Ratio 21 counts 21 from 3.5 to 4.8 GHz at tt and fast (divider sweep,
schematic).

2.9 Cell 2 stalled at slow behind its coupling capacitors
---------------------------------------------------------

At slow the 100 fF coupling capacitors passed 0.13 V of the buffer's 0.19 V a
side to cell 1, whose output then swung 0.23 V instead of 0.4 V. Cell 2 got
about 0.1 V of clock and stopped, so the divider gave no edge at 4.0 GHz. The
capacitors are now 300 fF for the prescaler clock and 150 fF for the
end-of-cycle clock, which pass about 85% and 80% of the swing.

2.10 A clock taken straight from the buffer left the gated latches transparent at fast
--------------------------------------------------------------------------------------

Clocking both cells without coupling capacitors mended slow at 4.0 GHz, but at
fast the buffer's common mode of 1.05 V put the clock pairs in triode. Latch 4
of cell 1 then followed its input while holding, and ratio 21 counted 20 at
3.5 and 4.8 GHz. The clocks stay capacitor-coupled onto the 0.8 V common mode
of the ibias pin.

2.11 The idle mask cut mod2 short
---------------------------------

The CMOS copy of mod2 was pulled high as soon as its cell's lp fell, so mod2
fell about 100 ps after mod3 and removed cell 1's swallow enable while q4 was
still on its way to latch 1 (fast, 3.5 GHz, ratio 21 counted 20). The mask and
the idle park are now two PMOS in series on lc and lp, so they act only when
both are low.

2.12 The mod2 delay inverters suited no corner
----------------------------------------------

With two slow inverters in the copy, mod2 came 640 ps (2.2 input periods)
after mod3 at slow and 3.5 GHz, and the tails turned off before the swallow
reached latch 1. Without them mod2 came too early at fast. No fixed delay fits
both corners, so the copy has none and now only gates the tails of cell 1 and
feeds the retime flop.

2.13 fo2 duty 40% at slow
-------------------------

The mirror output of cml2cmos rises slower than it falls, so with the first
inverter tripping at mid-swing fo2 was high for 40 to 43% of its period at
slow. Its NMOS was widened from 0.8 to 2 um, which lowers the trip point. The
divider bench gives 48.1 to 50.2% at tt and 51.3 to 54.6% at fast
(schematic).

2.14 Slow corner at the ends of the range
-----------------------------------------

At slow the divider stalls at 3.5, 3.6, 4.7 and 4.8 GHz and miscounts ratio 21
from 4.4 to 4.6 GHz (divider sweep, schematic). At 4.8 GHz mod3 from the TSPC
cells crosses 0.6 V only about 100 ps before cell 2's latch-3 window closes,
and below 3.9 GHz at ratio 20 the retime flop misses fdiv edges. Faster
converters (down to 137 ps at slow) did not recover 4.8 GHz and distorted the
fo2 duty. The divider counts exactly from 3.9 to 4.3 GHz there, which covers
the loop's two targets but not the band search at the ends of the range.
The hold pairs of 2.22 mended 3.5 GHz, and the mod3 return of 2.23 mended
4.8 GHz, so the divider sweep is now exact from 3.5 to 4.8 GHz at slow.

2.15 First divider edge one fo2 period early or late after align
----------------------------------------------------------------

Cells 3 and 4 were parked with every latch low, which is the state one fo2
period after the edge that takes mod2 into fdiv, and align reached them at any
phase of fo2. A release in the high phase let latch 1 rise at once, so the
first fdiv edge spread over one and a half fo2 periods (0.34 ns at typical and
4.74 ns at fast in the loop bench). The start state now has q4 high, latch 4
lets go of it only in the first low phase of fo2, align is taken again by a
start flop on a delayed fo2 edge, and release_tspc releases hold and align on
one reference edge. The release bench gives a first edge 0.02 to 1.14 ns after
its own reference edge at fast, 0.16 to 1.27 ns at typical and 0.25 to 1.35 ns
at slow (schematic, 8 phases, ratios 20 and 21).

2.16 Release buffer added to the first phase error
--------------------------------------------------

A two-inverter buffer on ref inside release_tspc put hold 0.28 ns after the
reference edge at typical, and the first divider edge then reached 1.54 ns.
Both flops now take ref directly, and hold follows the edge by 0.13 ns at
typical (0.10 ns at fast, 0.18 ns at slow).

2.17 Start flop clock delay swallowed fo2 at slow
-------------------------------------------------

Four small inverters delayed the start flop's clock. At slow fo2 is high for
only 0.25 ns, the chain swallowed that pulse, the flop took the next edge and
the first divider edge came 2.49 ns after its reference edge. Four equal
1/0.5 um stages pass a 0.23 ns pulse.

2.18 Latch 4 released at the wrong time
---------------------------------------

With eight delay stages the release came 0.74 ns after the fo2 edge at slow,
and q4 did not drop before the next edge, so the first edge came one fo2
period late. A set on the output stage dropped q4 at once instead, but at fast
the release then fell in the high phase of fo2 and every first edge came one
fo2 period early (down to -0.60 ns). Latch 4 now takes rst in its clocked
first stage, so q4 falls in the first low phase after release whatever the
phase.

2.19 First edge just ahead of its reference edge at fast, ratio 21
------------------------------------------------------------------

Both ends of the first-edge span are set by one sum, the release flop delay
plus the start flop's setup, less its clock delay, plus the delay from fo2 to
fdiv. The earliest edge comes at fast for ratio 21 and the latest at slow for
ratio 20. Halving the release phase at the jump gave -0.011 ns at fast and
1.422 ns at slow, because every gate delay grows 1.75 to 1.95 times from fast
to slow. A shorter retime delay with the same amount taken out of the start
flop's clock delay moves both ends the same way. The start flop now takes
align through an rppd delay with gate load, which grows 1.28 times, against
eight clock stages instead of four (ten put start past the low phase of fo2
at slow), and the retime output stages are 26 ps faster at fast and 53 ps at
slow. The release bench, which now halves the phase step four times at the
jump, gives 0.071 to 1.297 ns at fast, 0.129 to 1.359 ns at tt and up to
1.4235 ns at slow (schematic).

2.20 Clock gating from a falling-edge resample lost a count at slow
-------------------------------------------------------------------

The first search counter resampled enable on the falling fo2 edge and gated
the first stage's clock. At slow the path from the falling edge to the gate
takes most of the low half-period, so the gate could change next to the
following rising edge, and with a 1.2 GHz clock the counter read 24 against 25
edges in its window. Enable is now resampled on the rising edge and selects the
first stage's data. The count is exact at every corner, at the cost of 93 uA
idle current at tt against 37 uA before.

2.21 The count was read before the ripple had settled
-----------------------------------------------------

The counter bench first read the outputs 3 ns after enable fell. At slow the
last counted edge came 0.8 ns after enable fell and a carry through four
stages took another 1.8 ns, so the bench read 0 against 16 edges. The bench
reads 7 ns after the window, and the controller reads 20 ns after it.

2.22 A balanced state of the CML cells at slow, hidden by a start-up kick
-------------------------------------------------------------------------

The model's divider deck clocks the divider from the oscillator's own buffer,
and at slow it gave no fo2 edge at all (model bench at slow, schematic). Cell 1 toggled at half the input, but
by only 0.08 V, and cell 2 stood still. The hold pairs gave each latch a
regeneration gain below 1 at ss, 1.14 V and 125 C, so a balanced pair under a
full clock was a steady state. The divider, release and counter benches had
started cell 1 with an initial condition on fo1, which hid the fault. A reset
switch on fo1 during align started cell 1, but cell 2 fell back to its balanced
state. The hold pairs were widened by a new cell parameter, regen. At 2 both
cells started, but cell 1 lost counts at 4.8 GHz at slow; at 1.5 the divider
starts from its operating point at every corner and counts 3.5 GHz at slow,
which had stalled before. The kicks are gone from every bench.

2.23 mod3 reached cell 2's end-of-cycle window late at slow
-----------------------------------------------------------

At slow and 4.8 GHz cells 1 and 2 divided by 2, but mod2 never rose and fdiv
stayed low. The return through cml2cmos (0.24 ns), cell 3 (0.33 ns) and cell
2's mi inverter (0.11 ns) put mi_b 3.28 input periods after the cell 2 edge,
while cell 2's latch 3 is transparent only from 2.55 to 3.54 periods, so its
output reached -0.03 V and fell back (one-case copy of the divider bench,
schematic). Widening only the mo buffers and the mi inverter brought mi_b to
2.84 periods, but mod2 then came 96 ps before the retime flop's fo2 edge and
its master missed it. With latch 3 of the TSPC cell at 2.2 times drive, mo
buffers of 6/3 and 16/8 um, a 3/1.5 um mi inverter and a 2 um retime master
pull-down, mi_b arrives at 2.46 periods, 19 ps before the window opens, and
mod2 168 ps ahead of fo2. The divider counts exactly at every corner for
0.11 mA more at tt. A faster cml2cmos (300 uA) gained only 12 ps and lowered
the fo2 duty, so it was not kept.

2.24 The search counter's first stage clocked while enable was low
-------------------------------------------------------------------

The search counter resampled enable on the rising fo2 edge and selected the
first stage's data, so the first stage and its fo2 buffer ran at fo2 whatever
enable was. With enable low and a 1.2 GHz clock it drew 93 uA at tt, 87 uA at
slow and 101 uA at fast (search_counter bench, schematic). The first stage
now has a gated clock fed by TSPC latches clocked by fo2 alone and a gate
latch that is transparent while fo2 is low, so the gate changes only after
fo2 has fallen. With enable low no node of the enable path or the counting
stages toggles, and the idle current is 0.55, 0.53 and 0.62 uA. The count
stays exact, also under 56 windows that step enable by 15 ps against fo2 over
a whole period (search_counter bench, schematic).

2.25 The gated counter left the loop's operating point without a solution
--------------------------------------------------------------------------

With the gated search counter in pll_core, the ten-cycle transistor run at
slow stopped in its operating point with "timestep too small" (loop bench,
schematic). The same deck with the earlier counter converged, and so did the
gated one once count_clear was held high, which the deck now does, as the
controller holds it up to the first lock window. The cause inside the
counter was not traced further.

2.26 Half-way start next to the capture edge
--------------------------------------------

With a release a few ps from the start flop's capture edge, the TSPC start
flop left its input node half-way when its clock rose, and start sat near
0.55 V for half an fo2 period. Cells 3 and 4 then gave a stray fdiv edge and a
first period one input cycle off (release bench, slow, ratio 20, first edge
-3.270 ns, schematic). A keeper only moved the half-way point. The start flop
is now a static master-slave flop whose master closes a cross-coupled pair on
the rising clock, with the rppd data delay cut from 4.45 to 3.95 um to take
back its longer setup. The release bench gives 0.071 to 1.297 ns at fast,
0.129 to 1.359 ns at tt and 0.213 to 1.431 ns at slow with every case clean.
A deck run by hand at slow with the release 0 to 4 ps either side of the
capture edge gave a full start edge every time, up to 0.24 ns later than
normal (schematic).

2.27 The static start flop left the loop's operating point without a solution
------------------------------------------------------------------------------

With the master-slave start flop in pll_core, the ten-cycle transistor run at
slow stopped again in its operating point with "timestep too small" (sign-off
run of commit c3f8de1, loop bench, schematic), while tt and fast converged.
Both latches of the flop are bistable. The deck now gives .nodeset values for
them in the start state that align high gives, and the same deck then
converged at slow in a run by hand.

2.28 The divider benches drove the buffer harder than the oscillator does
-------------------------------------------------------------------------

The divider bench and the divider sweep clocked the buffer from a tank source
of 0.25 V a side behind 155 ohm. The oscillator's smallest tank swing is
0.377 V differential peak at slow, about 0.19 V a side, at band code 15 and
vctrl 0.35 V (oscillator bench, slow, schematic), so divider_count was
proven with a third more drive than the chip has. The buffer input also
takes about 9% of the source swing at 4.8 GHz and 6% at 3.5 GHz (a copy of
the divider bench, slow, schematic). Both benches now run the oscillator at
that band point at their own corner and drive the tank node with its swing
and common mode, after a 2 ns run at each frequency that measures the loss
and raises the source to match. The tank node then swings within 0.6% of
the oscillator's tank at every corner. The divider still counts exactly,
with the fo2 duty at 46.1 to 48.5% at slow, 48.5 to 50.4% at tt and 51.2 to
54.2% at fast (divider bench, schematic), and the sweep from 3.5 to 4.8 GHz
counts every case exactly at every corner (make divider-sweep, schematic).

2.29 The release bench left fo2 without the search counter
-----------------------------------------------------------

The release bench loaded fdiv and hold with their next stages but left fo2
with its wire alone, while in the loop fo2 also clocks the search counter's
enable latches and clock gate. The bench now instances search_counter on
fo2, with enable held low and clear high as the controller holds them up to
the first lock window. fo2, and with it every first divider edge, comes
19 ps later at slow (0.666 to 0.685 ns at ratio 20 and phase 0) and 14 ps
later at tt. Over all release phases the first edge spans 0.209 to 1.435 ns
at slow against 0.212 to 1.432 ns before, and 0.130 to 1.361 ns at tt
against 0.123 to 1.362 ns, with every first period exact (release bench,
slow and tt, schematic).

2.30 The mod3 margin was thinner than noted
-------------------------------------------

Entry 2.23 gives mi_b 19 ps ahead of the window at slow and 4.8 GHz. The
divider bench now measures it as the lead of mi_b falling through mid-rail
over the rising zero crossing of cell 2's latch 3 clock, and on the cells and
the 0.25 V drive of 2.23 that lead is 2.0 ps at ratio 20 and 4.5 ps at ratio
21 (old divider deck with tables, slow, schematic). The drawn cells of
section 7 give 10.4 ps on the same deck and 11.5 ps at the oscillator's own
swing, against 129 ps at tt (divider bench, slow and tt, schematic). The
row divider_mod3_margin now holds it above zero at every corner.

2.31 The cell benches drove the tank a tenth below its swing
------------------------------------------------------------

The cell1 and cell2 benches first set their tank source to the oscillator's
smallest swing, 0.377 V differential peak at slow, behind 155 ohm. The buffer
input took about a tenth of it, so the tank node peaked near 0.34 V at
4.8 GHz, and cell 1 lost swallows at 4.8 GHz with p high (fmax 4.7 GHz, cell1
bench, slow, schematic). A 3 ns run at each frequency now raises the source
until the tank node reaches the swing, and a point whose tank ends more than
2% off fails the bench. Cell 1 then divides up to 4.8 GHz and cell 2 up to
2.6 GHz at slow (cell1 and cell2 benches, slow, schematic).

2.32 The cell and gating benches drove the cells from a typed-in tank swing
---------------------------------------------------------------------------

The cell1, cell2 and gating benches set their tank source to a swing copied
from the oscillator bench (0.515, 0.377 and 0.614 V differential peak at tt,
slow and fast), the smallest of its band points at code 15 and 0.35 V. The
rows therefore did not follow the oscillator of the same run, and a 4.0 to
5.2 GHz sweep was driven with the swing of a band that runs at 3.6 to
3.9 GHz. Each bench now runs the corner's own oscillator first, finds the
bands that reach 4.2 GHz, runs each at the vctrl that gives 4.2 GHz and
drives the cells with the smallest of their swings, taken over 10 periods
after 20 periods of settling: 0.683, 0.646 and 0.718 V at tt, slow and fast.
On the extraction of the two-tier floorplan of 7.24, cell 2 then divides to
2.3 GHz at slow against 2.2 GHz with the old swing, cell 1 still stops at
4.2 GHz at slow, and the gating saving moves by less than 0.03 points
(cell1, cell2 and gating benches, slow, extracted cells and wired view).

2.33 The divider never started with slow transistors at −40 °C
---------------------------------------------------------------

At ss, 1.14 V and −40 °C with wcs passives the divider gave no fo2 and no
fdiv edge behind the oscillator and the bias, at band 5 with vctrl 0.6 V
and ratio 20 and at band 0 with 0.85 V and ratio 21 (start bench, slow at
−40 °C, cells 1 and 2 extracted). Cell 1 swung 0.35 V and cell 2 0.20 V
differential peak to peak, the balanced state of 2.22. The buffer, CML and
converter pins took their current from the beta multiplier's gate, which
gave 32 uA there against 50 uA at tt and 57 to 60 uA at slow (bias bench),
and every corner paired ss with 125 °C, so no bench had met the case.

The four pins now take the flat current of the pump reference. Mirrored
straight from its gate, a strong-inversion PMOS of L 2 um, the CML pins lost
10% of their current at slow, because they sit near 0.9 V and left the
output devices in triode. A low-overdrive PMOS diode carries a copy of the
flat current, and the outputs keep their former devices on its gate. A
first sizing gave every pin 64 to 66 uA at tt and 57 to 61 uA at slow, within 2%
of the former slow currents, and the start bench counted exactly at the cold
corner. The divider bench at slow then counted 21 at ratio 20 and 4.8 GHz,
where cell 1's output lagged by a growing share of a cycle each time the
end-of-cycle tails switched until it slipped one. With cell 1's current
scaled in one-case runs of that deck, 0.85 to 0.97 of it counted exactly,
0.80 stalled and 1.05 counted 22, and cell 2's current did not matter.
Cell 1 now takes 0.9 of the buffer's current, 53.0 uA at slow, and the
divider bench counts exactly at every corner with a mod3 margin of 28.1 ps
and fo2 duty cycles of 48.0 to 49.9% at slow (divider bench, each corner,
signoff sim, cells 1 and 2 extracted).
The divider sweep from 3.5 to 4.8 GHz counts exactly in all 84 cases on the
extraction, with fo2 duty cycles of 46.4 to 51.7% (make
divider-sweep-extracted). On the wired schematic of the drawn cells it
counts 20 at ratio 21 at 3.5 GHz at fast and exactly in the other 83 cases
(make divider-sweep). That case stays open; its cause is not traced.

3. Phase detector, pump and bias
================================

3.1 Truncated up and dn pulses
------------------------------

The first PFD drivers could not swing the 0.3 pF gates of the pump's steering
pair within the reset window, so up pulses stayed under 0.6 V and the filter
drifted with aligned edges. The drivers were sized to each gate load.

3.2 Reference copies 30% high
-----------------------------

The pump's reference diode at L = 1 um sat in weak inversion, where the
drain-voltage difference between the diode and its copies raised the copies'
current by about 30%. A 4 um diode with copies in moderate inversion fixed
it, with the up copy 4% narrower.

3.3 Cascode shut-off in hold recovered slowly
---------------------------------------------

Switching the cascode gates off in hold left 3 to 4 pF to recharge from a
50 uA bias, about 40 ns after release. The shut-off was removed. In hold the
PFD reset keeps the pump current on the dummy node.

3.4 Replica loop ran away after hold
------------------------------------

With 4 to 8 pF on the replica node, following out took a mismatch current of
C dV/dt, which the 27:1 scaling turned into up to 1 mA of main-pump mismatch
after release. A 1 pF replica capacitor and 1 uA amplifier tails fixed it.

3.5 Hold preset too slow
------------------------

A 400 ohm switch into C1 and short mirrors left C1 at 0.586 V after 60 ns.
A wider C1 switch, 0.7 um mirrors and a 150 uA buffer tail settle it in
24 ns at typical and 39 ns at slow.

3.6 Bias amplifier out of headroom
----------------------------------

With the flat pass device in weak inversion its gate sat at 0.7 V and pushed
the PMOS input pair into triode, which left an offset of 15 to 30 mV and 5.6%
drift of Icp*R1 over temperature. A strong-inversion pass device left about
8 mV of offset and 1% drift.

3.7 Bias start-up leak when cold
--------------------------------

At slow and -40 C the start-up sense node stayed at 0.39 V, so the kick
device stayed partly on. The sense device was widened and the pull-up
lengthened.

3.8 PFD flop left half-reset
----------------------------

In the closed transistor loop a divider pulse whose falling edge landed
inside the reset left the dn flop half cleared, and it set itself again for a
whole reference period, which threw the loop out of lock. The flop cleared
its slave latch only through a weak keeper while the clock was low, and the
reset ended as soon as both outputs fell. The flop now resets master and
slave directly, and the reset is latched until both slave nodes read
cleared. The PFD bench sweeps the divider's lead with a pulsed divider
output and counts spurious pulses.

3.9 Drivers too slow for a short reset
--------------------------------------

With a plain 150 ps reset loop the lagging output became a runt of 0.72 V,
and the leading output was 55 to 65 ps longer than the lead plus the reset
delay. A faster NOR pull-up in the flop and a rebalanced first driver stage
fixed both.

3.10 Replica amplifier made the closed loop ring
------------------------------------------------

With the transistor pump in the settling run the loop rang at about 16 MHz
and did not settle to 100 ppm, while the same run with an ideal pump settled
in 118 ns. The replica amplifier followed out, which carries the pulse kicks,
so it moved the down current within each cycle. It now follows c1, which
holds the lock voltage, and the settling run settles.

3.11 Wide-flag threshold followed both passive corners
------------------------------------------------------

With the ramp resistor on rppd and its capacitor on cap_cmim, the first
detector's threshold was 1.00 ns at tt, 1.24 ns at slow and 0.78 ns at fast,
because both passives move 10% the same way. The 0.8 and 1.3 ns test points
allow only 1.625 to 1. With the capacitor made as an NMOS gate the threshold
is 1.04, 1.15 and 0.90 ns (pfd bench, schematic).

3.12 Wide-flag tap slowed the PFD drivers
-----------------------------------------

A first NAND with 1 um devices on upq and dnq raised the slow width error from
46 to 53.6 ps, past the bench's 50 ps, and pfd_clean_reset counted 31 cases at
slow. A 0.3 um NAND driving the ramp switches through two inverters gives
48.2 ps and no spurious case.

3.13 Pump mismatch set by the replica loop
------------------------------------------

While the trim segments shared one steering switch, the replica's one-unit
switch matched it at one code only. With a switch for each segment every code
shows the same mismatch. Near 1.0 V at slow the up stack has 0.14 V and loses
about 15% of its current, and the replica ends about 44 mV below c1. An output
mirror gain of 12 with a 3 pF replica capacitor gives 2.2% at tt, 0.32% at
fast and 10.8% at slow (pump bench). The same gain on 1 pF gave a limit cycle,
a gain of 24 with 6 pF gave 7.4% at slow but rang for about 200 ns, and gains
of 48 and 96 would need a 12 to 24 pF capacitor. The replica amplifier itself
had no headroom there either. With its inputs at 1.0 V and a 1.14 V supply,
its n pair had about 40 mV from drain to source across 2 um PMOS diode loads,
and it left about 16 mV of offset at a gain near 25. A second amplifier with
16 um by 4 um loads now integrates the replica error on 2.4 pF and steers a
60 uA balance pair that takes current back from the down reference, which is
fed at 1.3 units. Mismatch is 0.31% at tt, 1.45% at slow and 0.29% at fast
(pump bench, schematic). With the original loads the integrator gave 5.0% at
slow, and balance tails of 20 and 30 uA gave 4.0 and 2.8%, because a smaller
tail gives the loop less gain.

3.14 Integrator start from an empty filter
------------------------------------------

The pump bench starts with c1 at 0 V, where the replica cannot follow, so the
integrating replica amplifier starts at a rail. It returns in about 1.5 us,
and until then the proportional loop holds the mismatch below about 75 uA at
tt. The aligned-edge offset at slow therefore reads 22.3 uA against 17.0 uA
before the integrator, and 14.0 uA when the integrator starts at its settled
value (pump bench copy, schematic). A three times faster integrator returned
in 0.5 us but overshot 147 uA against 43 uA after a 0.4 V step of c1 at tt,
so the slow one was kept.

3.15 The pump's switched node takes the compare's charge
--------------------------------------------------------

The cascode drains and steering switches of the half that is on ride on the
pump output during a compare, about 1.5 pF against 0.8 pF on C2. A 1 ns up
compare therefore delivers 0.39 of its width times Icp at tt, a 0.3 ns
compare 0.49 to 0.85 depending on the compares before it, and a compare of
the reset overlap alone +205 to +242 fC (pulse deck with ideal-edged control
through real inverters and the loop filter, schematic). A dummy follower with
0.8 mA of output instead of 60 uA made the 1 ns figure steady at 0.41 and cut
the overlap charge to +62 to +96 fC, but a 0.3 ns compare after idle fell to
0.58, because the charge taken by the switched node goes to the dummy node
however closely it follows the output. A follower with 1.6 mA on a 1.5 pF
dummy capacitor gave the same, and neither was kept. Holding the charge
within 10% needs a switched node under about 0.1 pF, so the cascodes must
stay on the output with the switches at the source side, or become several
times narrower.

The switches were removed and the current is now steered by the cascode gates
themselves (3.17 to 3.19). The half that is on stays in saturation, so its
source node no longer rides on out. With one half held on, the capacitance on
out at 0.6 V grows by 0.13 pF (up) and 0.17 pF (down) instead of 0.9 and
1.26 pF (AC deck on out, slow, schematic).

3.16 Reset-width pulses stopped short of the rails
--------------------------------------------------

With the 150 ps reset and 0.3 pF of switch gate on each output, up and dn
peaked at 0.84 to 0.90 V and 0.98 to 1.13 V at zero phase error against a
1.14 V supply, so both halves conducted only in part. Near lock the charge
per compare then rose at 2.22 mA against 1.38 mA of DC current, and Q at
200 ps departed 60% from that slope (charge deck of PFD, pump and filter with
c1 held at 0.6 V, slow, schematic). Each output now drives one 16 um buffer in
the pump, and the four outputs reach their rails at every corner
(pfd_full_swing, pfd bench, slow, schematic).

3.17 Cascode gates too slow for the reset
-----------------------------------------

In the first pump with steered cascode gates, the drivers (24 um to vcasp,
16 um to vcasn, fed from the PFD outputs) needed longer than the 200 ps reset
to bring the gates to their bias. Near lock the slope was 0.09 mA, rising to
1.24 mA beyond 100 ps, which is a dead zone (charge deck, slow, schematic).
The pull-down to vcasp has 0.4 V of back bias. Input buffers, a 120 um
pull-down on the up side, down pull-ups in a well tied to vcasn and four
inverters in the reset loop fixed it. The reset is now 577 ps at slow (pfd
bench, slow, schematic), long enough for the gates to settle within each
compare.

3.18 Gate charge lifted the cascode bias
----------------------------------------

The up cascode gates (0.4 pF a half) fall from vdd to vcasp twice in every
compare, which puts about 120 uA into vcasp on average against a 150 uA bias
sink. vcasp rose 0.12 V, the up sources went into triode, and the replica
loop lowered the down current with them, so the slope at lock was 0.78 mA
against 1.39 mA (charge deck, slow, schematic). Bias legs of eight units
(400 uA) for vcasp and vcasn, each with 10 pF, keep the rise near 50 mV and
give 1.15 mA. Twelve units gave 1.165 mA, so eight were kept.

3.19 Charge per compare below the DC current and bent at 200 ps (open)
----------------------------------------------------------------------

With the steering cascodes the charge per compare is within 5% of a straight
line for errors up to 50 ps either side of the static offset, but its slope S
is below the DC current and the charge bends over at 200 ps. The following
table gives the figures at trim code 4 (charge deck of PFD, pump and filter
with c1 held at 0.6 V, 12 compares a point with the last four averaged, and
pump bench, schematic).

======  ========  =========  ======  =========  =========  ==========
corner  S (mA)    DC (mA)    S/DC    Δt0 (ps)   departure  out (pF)
======  ========  =========  ======  =========  =========  ==========
tt      1.268     1.418      0.89    +7.4       19.0%      0.955
slow    1.152     1.388      0.83    +0.5       22.0%      1.028
fast    1.418     1.465      0.97    +8.7       22.3%      0.886
======  ========  =========  ======  =========  =========  ==========

The shortfall grows with the current. At slow, S is 0.935 mA against 0.992 mA
at code 0 and 1.248 mA against 1.686 mA at code 7, so the trim spans 1.33 to 1
in S against 1.70 to 1 in DC current. Two causes remain. The source node of
each half carries about 1.3 pF of source drain and follows out through a
cascode whose gain is near 8 at L = 0.13 um, which sends about 0.15 pF worth
of each compare's swing to the dummy node. Beyond 100 ps, out moves by 0.15
to 0.3 V within the compare and leaves the range where the half that is on
stays in saturation, about 0.4 to 0.8 V at slow. Longer cascodes would raise
the gain but also the gate charge that the bias legs absorb, and C2 cannot
grow because the idle pump already brings out to 1.03 pF at slow. After the
attempts of 3.16 to 3.18 the slope is still not within 10% of the DC table
at slow, so the trim table must come from S.

3.20 The redesigned pump's bias rings after a disturbance (open)
-----------------------------------------------------------------

The charge per compare of the redesigned pump moves for 15 to 20 compares
after the detector starts, at about 20 MHz, at tt and at slow. At slow, trim
7 and a 100 ps lead, the last four of 16 compares still lay up to 4.2 fC from
their mean of -108.7 fC against the 3% that the charge bench accepts, so the
bench gave no figure there (charge bench, slow, schematic). The cascode gates
draw their charge from vcasp and vcasn at every compare, and the replica
loop answers the shift of the bias. The ringing is not mended. The same
check stopped the model bench at slow, where the trim table now puts ratio
21 on code 4 at 0.630 V and a 50 ps lag
still moved 3.1 fC over the last four compares (sign-off run of 112660e,
model bench, slow, schematic). Every point within 250 ps now runs 20
compares, and the points beyond it, which no check reads, run 10.

3.21 The reference ripple grew with the gate-steered pump
----------------------------------------------------------

With the gate-steered pump, vctrl dips by about 25 mV within each compare at
the static offset, and its 200 MHz component at slow is 8.6 mV against the
1.15 mV of the first pump. The up and down halves turn on and off at
different speeds within the 577 ps reset, so out moves within each compare
although the net charge is zero. The spur is -45.2 dBc at slow against the
-42 dBc row, with 255 MHz/V of Kvco (spur bench, slow, schematic), and one
mismatch sample gave -43.6 dBc. The margin is small, and matching the turn-on
of the halves is the next step.

3.22 The wide flag and the pump's matching at the crossings (open)
------------------------------------------------------------------

The wide flag's threshold moved to 1.40 ns at ss, 1.14 V and −40 °C, where
1.3 ns pulses left it low, and to 0.80 ns at ff, 1.14 V and 125 °C with bcs
passives, where a 0.8 ns pulse set it (pfd bench, make crossings,
schematic). Its delay follows the transistors and the temperature together,
and the corners pair ss with 125 °C and ff with −40 °C, which left it at
0.90 to 1.14 ns (datasheet, section 5.5). At ff, 1.14 V and 125 °C with bcs passives the pump's up
and down currents differ by 14.1% over out 0.15 to 1.0 V against 3% (pump
bench, make crossings, schematic); the cause is not traced. Both stand in
the open items.

4. Loop runs
============

4.1 Whole transistor run too long for a corner
----------------------------------------------

A 20 ns slice of the whole transistor loop took 99 s of CPU, about 24 ms a
time point at 5 ps steps, so the planned run would take over an hour a
corner. The loop bench uses the two-run form of the specification instead,
and the whole run is kept as a make target.

4.2 Oscillator fit without its load
-----------------------------------

The first fit of the oscillator for the settling run used the oscillator
alone with ideal bias currents, and its lock voltage gave 3.93 GHz in the
transistor run. The fit now runs the oscillator with the bias block and the
transistor divider as its load.

4.3 fdiv toggled while align was high
-------------------------------------

In the ten-cycle transistor run fdiv toggled at the fo2 rate while align was
high, although align should hold it low. The retime flop parked mx low, which
left master high, and the slave's data stack then beat the small park device
on sx whenever the clock was high. A second park device now holds master low
during reset, and fdiv stays low. The early first edge after release was
mended later (2.15).

4.4 The whole core found no operating point
-------------------------------------------

With the release flops, the search counter and the new divider in pll_core,
the ten-cycle run's operating point with the preset voltages held failed
gmin and source stepping (tt). A plain operating point converged, and so did
every block pair on its own. A 1 Gohm shunt on every node lets the held
operating point converge and draws under 1.3 nA a node.

4.5 The correction check read the release error
-----------------------------------------------

The first divider edge after release comes up to 1.4 ns after its reference
edge by design, so the ten-cycle run starts with up pulses. With the late
reference 15 ns after release, vctrl still rose 130 mV over the run at tt and
the check that a late reference lowers vctrl failed, although the loop
corrected in the right sense. The reference now steps 35 ns after release and
the check compares vctrl's slope over the three periods after the step with
the three before it (-20.6 mV a period at tt and -76.3 mV at fast, loop bench
in the sign-off run of 88b453e, schematic).

At slow the first divider edge came 1.46 ns after its reference edge, the
release transient still bent vctrl when the step came, and the same check
read +3.4 mV a period although the settling run corrected in the right sense
(loop bench, slow, schematic). The check now reads the settling run, whose loop
is locked when the reference steps at 600 ns, and compares the slope over the
three periods after the step with the three before it. The sign-off run of
3bc709a gives -16.1 mV at tt, -14.0 mV at slow and -25.1 mV at fast (loop
bench, schematic).

4.6 The settling run stopped with timestep too small
----------------------------------------------------

The settling run with the controller's sequence from sources stopped at
1.12 us at typical with "timestep too small" on ref_in. A 1 Gohm shunt on
every node cleared it. Gear integration and a 50 ps largest step were tried
beside it and had not finished when the shunted run ended.

4.7 XSPICE bridges slowed the run with the controller
-----------------------------------------------------

Any deck with XSPICE bridges gets trtol lowered to 1, and .option trtol does
not undo it. On a 20 ns slice of the settling run at tt this took 61.4 CPU-s
against 34.4 s with ``set xtrtol=7`` at the same largest step, and the whole
run with the controller in d_cosim still took about 31 CPU-minutes.

4.8 Released align carried pulses from the reference edge
---------------------------------------------------------

At tt the released align from release_tspc carries pulses of up to 0.24 V on
each reference edge while it is low. The start tracker of the behavioural
divider followed them and put a second fdiv edge on every reference edge, so
vctrl ran to 1.2 V and the controller raised cal_fail at about 1.05 us. The
tracker now follows align only above 0.3 of vdd. The same pulses reach the
transistor divider's start flop, whose threshold is well above them, but the
coupling itself is not mended.

4.9 A first divider edge on an oscillator edge read as a count of 21
--------------------------------------------------------------------

The ten-cycle run at slow gave count_error 1: its first divider period held 21
rising oscillator edges and the others 20. The first divider edge after the
release came 0.7 ps before a rising edge of the oscillator and the later ones
7 ps after it, because the first edge leaves the start state by a slightly
faster path, so one rising edge fell inside the first period and none was
lost at its end (loop bench, slow, schematic). The divider had divided by 20.
The count now takes whichever sense of oscillator edge lies farther from
every divider edge, as the divider bench does, and the same run reads 20 in
every period.

4.10 An unknown state between the bridge thresholds clocked the controller twice
---------------------------------------------------------------------------------

In the settling run with the controller in d_cosim at typical, the 24-cycle
lock windows lasted 120 ns, and count_clear rose for only 40 ps before two of
the first four windows. The counter read about 120 against a target of 240,
or 241 where a clear was lost, and cal_fail rose. The analog to digital bridge
had thresholds at 0.4 and 0.6 of vdd and gave an unknown state between them.
Icarus takes both 0 to x and x to 1 as rising edges, so every clk100 edge
clocked the controller twice. The bridge now has one threshold at half of
vdd, and a test counts ten slow clock edges through it as ten. The same run
at typical on the schematic then read 241 and 240 in 240 ns windows, with
every clear a whole cycle long (loop-controller bench, schematic).

4.11 The ten-cycle run started from the release error
-----------------------------------------------------

The ten-cycle transistor run released the loop from align, so its first
compare carried the divider's first-edge delay of 1.2 to 1.5 ns, and the
correction check had moved to the settling run, whose oscillator and divider
are behavioural (4.5). The run is now started in lock. A first run stops 3 ns
after the own reference edge and gives the divider's first edge, and the run
proper moves every reference edge from the own edge on by that delay, so that
the reference edges fall on the divider edges. After five compares in lock
the reference steps 0.5 ns late, and the check compares vctrl's slope over the
second to fourth period after the step with the three periods before it. At
slow the first edge came 1.370 ns after its reference edge, the first compare
of the run proper was 0.09 ps and the next five stayed within 20 ps. After the
step the slope fell by 7.85 mV a period, and the divider led by 509 ps at the
first late compare and by 394 ps at the last (loop bench, slow, schematic).
At tt the first edge came 1.212 ns late, the first compare was 0.04 ps and the
slope fell by 56.5 mV a period (the bench's ten-cycle run alone with the
presets of the model bench at tt, schematic). At fast they were 1.108 ns,
0.07 ps and 5.89 mV a period, with band 14, trim 3 and 0.679 V taken from the
fitted band curves and the trim table, because the model bench did not finish
at fast (4.12).

The same run now holds one lock window of the search counter, which was held
cleared before. count_clear falls and count_enable rises on a clk100 edge, and
enable stays high for two clk100 cycles. The counter read 20 against 20 fo2
edges inside its resampled window at every corner, and the supply drew 12.33
mW at slow, 13.23 mW at tt and 15.64 mW at fast over the window with the
counter counting (same runs). clk100 rose 0.18 to 0.34 ns after the 2.5 and
12.5 ns reference edges at every corner, not after the 7.5 ns edge that the
release time of 7.6 ns was chosen for, so the window is placed on the clk100
edges of the first run.

4.12 The band fit took most of the model bench
----------------------------------------------

The oscillator band fit ran 80 transients of 4.3 ns in one ngspice process,
which took 7.4 of the 10.6 minutes of the model bench at slow on one core
(schematic). The operating point of every point spent about 600 iterations in
gmin stepping. The fit now runs four ngspice processes of one thread each, on
four codes each, and goes straight to source stepping, which reaches the same
operating point in about 300 iterations. The curves at slow are the same to
the printed 10 kHz. The fit took 95 s at tt (model bench, schematic) and 196 s
at slow with its four processes held to two cores (loop bench, schematic).

The charge per compare is now measured in the same bench, and on two cores it
took 8.6 minutes at slow (loop bench, schematic). At fast the model bench ran
past its limit of 20 minutes on two cores, after 7.1 minutes of fit and about
13 of charge runs (model bench, fast, schematic). The loop bench took 32.2
minutes at slow on two cores, of which the settling run took 17.7 and the two
ten-cycle runs 10.4 beside it. Every bench's limit is now at least three times
the time that it took alone, or estimated from its parts where it was not run.

4.13 The settling run stopped on a reference edge at slow
---------------------------------------------------------

With the redesigned pump, the settling run at slow stopped at 230.1 ns with
"timestep too small" on ref_in, 0.1 ns into a falling reference edge, while
the loop was still acquiring with vctrl at 0.89 V (loop bench, slow,
schematic). No node in the run's last points was outside its supply by more
than 0.11 V. The same deck to 240 ns passed with gear integration (265 s),
with trtol at its default of 1 (297 s), with xtrtol 3 (315 s), with reltol
5e-4 (316 s) and with a largest step of 50 ps in place of 100 ps (281 s), on a
machine with eight runs at once. The cause inside the trapezoidal step is not
traced. The largest step is now 50 ps, which cost the least of the five.

4.14 The sign-off took 109 minutes
----------------------------------

The CI run of e8dfab5 took 6554 s, near its 120-minute limit, of which 1422 s
were the planted faults. In the fresh-clone run of 112660e the loop bench took
79 minutes at tt and fast, because the charge curves ran after the fit and
before the settling run, and the release bench ran its 17 decks a corner one
after another (25 to 30 minutes a corner). The loop bench now runs the charge
curves beside the settling and ten-cycle runs, which need only the fit and
the search, the fit runs the pump, detector and filter decks beside the band
curves, and the release bench runs its uniform phases four at a time and both
ratios side by side. The loop bench then took 34 minutes at slow and the
release bench 11, with the model bench at tt running beside them (signoff sim,
schematic), against 67 and 13 minutes before. A largest step of 50 ps instead
of 20 ps in the charge decks would have saved a third of their time, but it
moved the charge by 3% at 200 ps, while 10 ps agreed with 20 ps within
0.3 fC, so the step stays at 20 ps.

A fresh-clone run of that change, on a machine that also ran other
simulations (load 25 to 28 on 8 cores), took the pfd and pump benches at tt
to their 25-minute limits (12 and 21 minutes in the sign-off run of 112660e),
so they would have failed as time-outs. Every bench's limit is now at least
five times its time alone where CI runs it.

4.15 The settling run spends two thirds of its steps on the time grid (open)
----------------------------------------------------------------------------

The settling run at tt wrote 113,373 time points over 1.7 us, and 77,664 of
them lie in the 1 ns windows of the time grid about the reference edges, with
a median step of 3.2 ps there against 49 ps outside (sign-off run of c15adb2,
loop bench, schematic). After every breakpoint ngspice cuts the next step to a
tenth of the gap to the following one, so the grid's breakpoints every 20 ps
give steps of 2 to 8 ps, well below the 20 ps that the grid was written for.
The same deck was run to 200 ns in four forms, one ngspice process each, and
the following table gives ngspice's own counts (tt, schematic).

==========================================  ========  ===========
deck                                        points    analysis s
==========================================  ========  ===========
as run                                      13,115    150
without the grid                            5,103     74
without the grid, largest step 20 ps        10,610    111
fo2 held low at the controller's bridge     13,122    148
==========================================  ========  ===========

Matrix load takes 88% of the analysis time, so the cost is the evaluation of
the transistor blocks at each point, and the controller and its bridges add
no points. Scaled by its points, the whole run takes about 21 CPU minutes at
tt, the longest single chain of the sign-off. The whole run without the grid
took 11.6 CPU minutes for 47,348 points, but it moved the figures, as the
following table gives (same parameters and controller, tt, schematic).

=======================  ========  ============
figure                   grid      no grid
=======================  ========  ============
phase_settle_ns          263.016   248.018
ratio_settle_ns          563.007   583.007
freq_error_ppm           44.7517   45.5533
phase_step_error_pct     9.50337   16.1251
ratio_step_error_pct     15.0992   18.0117
=======================  ========  ============

The grid therefore stays. A grid with fewer breakpoints must keep the steps
at the divider edges, and needs a comparison of every loop figure at every
corner before it replaces this one.

4.16 The spur bench measured every band to find one
---------------------------------------------------

The spur bench found the band nearest 4.0 GHz by running all 16 bands at
vmid, 16 of its 20 oscillator points, in each of its nine runs, and it ran
the first two runs of the offset search one after the other. It now runs the
two end bands, interpolates, and adds the bands between the two measured ones
that bracket 4.0 GHz until they are neighbours, which took 5 bands at slow.
If the measured frequencies are not in order it runs every band. The offset
search's first two runs, at 0 and -20 ps, now run side by side. On the
netlist of c15adb2 at slow the bench gave the same band 5, 4.0024 GHz at
vmid, Kvco 255.1 MHz/V, offset -2.2031 ps and -44.8999 dBc as that sign-off
run, in 242 CPU seconds and 151 s on two cores against 356 and 280 s.

4.17 The sign-off is bound by CPU time, not by its order (open)
---------------------------------------------------------------

The spec stage of the PLL configuration needs about 485 CPU minutes, 61
minutes on 8 cores, and its faults stage about 120 CPU minutes, from the CPU
times of each bench at tt (the runs of 4.15 and 4.16 and the record of the
sign-off run of c15adb2, schematic). The charge decks of the model, loop and
charge benches take about 200 of them, the settling runs 63, the spur runs 36
and the search counter 36. More runs at once (signoff run -j 12 to 40) gave
no gain in a processor-sharing estimate, because the settling run, the
longest chain, then shares its core and ends last. The model and loop benches
each repeat the block fit and the charge curves at every corner, and every
point of those decks is read by a figure, so the stage stays near an hour.
The fresh-clone run of cbb8687, with the gating bench and the drawn cells'
configuration beside it, took 94.8 minutes and 705 CPU minutes in all, with
4575 s for the spec stage and 1084 s for the faults of the PLL configuration.

4.18 The divider bench simulated a second divider in every run
--------------------------------------------------------------

The divider bench carried a second divider chain, clocked by its own buffer,
for the gated current, and its transistors were evaluated in every run of the
deck, the count cases included, where its tank was parked. A run at tt with
the first extracted cells took 20.8 CPU minutes (divider bench, tt). The
gating bench now measures the gated and held-on current of cells 1 and 2, so
the chain left the divider bench.

4.19 The model fit found no drawn cell in the netlist
-----------------------------------------------------

With the cells' wired view given to signoff as a netlist of its own, the
cell netlist of each run holds an .include line for each drawn cell instead
of its subcircuit. The model fit read that file as text to find each cell's
ports and stopped with "subcircuit div23_cml_cell1 is not in the netlist"
(loop bench, slow, signoff sim). The fit, the charge, spur and gating benches
now read the netlist with its .include lines put in place (model/fit.py,
netlist_text), and a missing included file fails the run.

4.20 CI ran past its two hours (open)
-------------------------------------

The CI run of the landing of 053dc06, whose circuits and benches are those of
82f280e, was stopped at its 120-minute limit, with 6467 s for the PLL's spec
stage and 4553 s for the cells' spec stage, against 5129 and 3462 s in the
fresh-clone run of 82f280e on this machine, which took 106 minutes in all.
The same benches thus take 25 to 30% longer there, and the margin of the
fresh-clone run is not enough.

One trial on the charge decks, which the model, loop and charge benches run
at every corner: the largest step of a point deck raised from 20 to 50 ps
cut its CPU time from 29.3 to 23.5 s, and 100 ps to 19.8 s, but the charge
of each averaged compare moved from -136.3 fC to -123.5 fC (one point deck,
trim 7, divider 100 ps early, tt, schematic, run by hand). The same deck gives
-133.4 fC with a largest step of 10 ps (49.8 s) and -133.8 fC with 5 ps
(94.1 s), so the 20 ps step carries about 2% of the charge and a 50 ps step
about 8%. The 20 ps step stays, and its 2% is an error of the fitted charge
that no figure printed before.

A fresh-clone run of f23f87f (the same circuits and benches, with the
failure log and the open items' reasons changed) then took 3477 s in all:
2879 s for the PLL's spec stage, 578 s for its faults and 1958 s for the
cells' spec stage beside it. The figures that the CI output of the landing
of 053dc06 prints came out the same (Kvco spread 32.73%, charge departure
31.81%, gating saving 32.53%; schematic, with the cells' wired view in the
PLL's benches), and the loop at slow ended at 90.89 ppm, as in the run of
0728e1c (90.9 ppm). A fresh-clone run of 49c353b, which changes only these
docs, took 3712 s, with 2984 s, 707 s and 2063 s for the same stages and
90.89 ppm again. The settling runs had used 12.1 to 13.0
CPU minutes each at their last sample, and from the 27th minute of the
PLL's spec stage on only its three loop benches and a few short benches
ran beside the cells' benches (one sample of the running processes a
minute). The same benches have thus taken
from 58 to over 120 minutes, and the run time of CI is set by the machine's
speed and load as much as by the benches. Not fixed: the 30-minute aim
stays open (signoff/pending, ci_time).

4.21 Every charge point paid the start-up ringing of the pump's bias
--------------------------------------------------------------------

The fresh-clone run of 18782a1 took 3586 s: 2964 s for the PLL's spec stage,
597 s for its faults and 1970 s for the cells' spec stage beside it. A
sample of the running processes every 10 s gave about 410 CPU minutes in
all, with the machine loaded above its 8 cores from start to end, so the
stages are bound by CPU time. The charge decks of the model, loop and charge
benches and of the model bench in the faults stage took about 130 of them,
the fits 50, the release bench 44, the settling runs 39, the cells' benches
30 and the ten-cycle runs 21. The charge and release benches, whose own
rows were the last of the file, started at the 41st and 34th minute and
ended the stage.

Each charge point was a deck of its own, started from the idle pump, and
ran 20 compares because the pump's bias rings for 15 to 20 compares after
the first pulses (3.20). A deck that steps the divider from -200 to -100,
-50 and 0 ps every 16 compares showed that a step from one point to the next
settles within 5 to 6 compares and does not ring (slow, trim 3, c1 at
0.592 V, schematic, run by hand). Single points run for 60 compares give
the settled charge: -91.62 fC at -100 ps, -11.50 fC at -15.03 ps and
+10.13 fC at +4.97 ps. The 20-compare decks of the sign-off run gave
-91.18 fC at -100 ps and +11.13 fC at +4.65 ps, where the settled charge is
about 9.8 fC, so the ringing left up to 1.3 fC in their averages and raised
the slope at the static offset.

Each pass of a curve is now one run through its errors in rising order: 20
compares for the first and 10 for each later one, 6 to settle and 4
averaged, with the same check of the last four. The same near curve then
gave -91.57, -11.65 and +10.13 fC at those errors, an offset of -4.46 ps
against -5.00 ps and a slope of 1.095 mA against 1.137 mA, in 195 CPU
seconds against about 330 (slow, schematic, by hand). The model bench at
slow took 9.7 CPU minutes, 337 s of them for its two curves against 676 s
at tt before, with 7.75 to 7.85 MHz, 55.3 degrees and 490 ns against 7.93 to
8.12 MHz, 54.7 degrees and 475 ns before; the charge bench at slow took 9.0
CPU minutes against 13.1, with a departure of 31.4% and a slope 13.8% below
the DC current at trim 7 (signoff sim, slow, schematic). The own rows of
the release, charge and search counter benches now come first among the own
rows, so that these benches start before the short ones.

The fresh-clone run of e673282, with both changes, took 3342 s: 2681 s for
the PLL's spec stage, 640 s for its faults and 2191 s for the cells' spec
stage beside it, and about 370 CPU minutes. The release and charge benches
started at the 14th and 19th minute, and the stage now ends with the loop
benches at the 41st minute and the short benches after them. Every model,
loop and spur row came out as in the run of 18782a1 within the changes
above (bandwidth 7.75 to 8.79 MHz, 54.4 degrees, relock 490 ns at slow,
phase-step agreement 9.5% at tt and 8.6% at fast, lock error 90.9 ppm at
slow; schematic), and the planted swap of the trim weights was caught
(5.9), so its open item was removed and that run ended in SIGNOFF FAIL on
the item left under it. The fresh-clone run of f25e441, which removes that
item, ended in SIGNOFF OPEN with exit 0 after 3037 s: 2423 s for the PLL's
spec stage, 595 s for its faults, all four planted faults caught, and 1993 s
for the cells' spec stage, with every figure as in the run of e673282. The
stages stay bound by CPU time (open, signoff/pending, ci_time).

4.22 Lock was read at the end of the relock
-------------------------------------------

The settling run judged lock over its last 100 ns, which opened 600 ns after
the 20-to-21 step, while the transistors relock in about 600 ns at slow, and
its phase step came 300 ns before the ratio step, so a model that settles in
303 ns read as not settled. The two steps now run as two settling runs side
by side from one fit, each with its step at 700 ns, after the acquisition
from vmid has come within 100 ppm (492 to 638 ns over the corners). The phase
run stops at 1.4 us and the ratio run at 1.82 us, and lock is the largest
error from 900 to 1100 ns after the ratio step. The model's replay of the
phase run starts in lock and gave the same settling time as a replay from
vmid at every corner (288.0, 303.0 and 253.0 ns at tt, slow and fast). The
two runs took 864 and 1128 CPU seconds at slow (loop bench, slow, signoff
sim, schematic with the wired view of the cells).

4.23 Numerical wander of the divider edges in lock at slow
----------------------------------------------------------

With trtol at the analog default of 7, the fixed lock window read 134.0 ppm
at slow, and the transistors settled in 663 ns after the phase step and
1042.5 ns after the ratio step against 303 and 582.5 ns on the model (loop
bench, slow, schematic with the wired view). In lock the divider edge moved
about its offset of -16 ps by up to 1.34 ps from one period to the next,
which a count over four periods reads as up to 187 ppm. The same phase deck
run by hand with trtol 1 or with reltol 1e-4 gave steps of 0.29 and 0.30 ps,
at most 56.7 and 56.9 ppm after 1000 ns, and settling in 248.0 and 253.0 ns,
in 790 and 889 CPU seconds against 539 s. The old run's 90.9 ppm and 233 ns
at slow read the same noise. The settling runs now keep trtol at 1, and the
loop at slow reads 5.93 ppm, 248.0 ns and 562.5 ns, at about 45% more CPU
time a settling run.

4.24 The correction check read the release transient at fast
------------------------------------------------------------

With the flat bias of 2.33 the ten-cycle run at fast read correction_mv
+19.0, a slope turned up, although the phase error after the 0.5 ns step
fell from 570 to 434 ps and vctrl dropped by 0.17 V (loop bench, fast,
fresh-clone sign-off run of 7f7db7f, cells extracted). The lock voltage of
that run, 0.542 V, lies 0.09 V under vmid, and during the 7.6 ns of hold the
pump's preset drew c1 toward vmid, so vctrl was still falling by 21 mV a
period when the reference stepped. The same deck run by hand without the
step turned the slope up by 28.5 mV a period over the same windows, so the
step's own share was -9.5 mV. The sign-off run of df441c0 had read only
-3.3 mV at fast. The check now takes the change of slope in the run with the
step less the change in the same run without it, which runs beside it. The
fresh-clone sign-off run of cd1c971 gives -11.7, -12.3 and -9.5 mV at tt,
slow and fast, where the runs without the step turned the slope by -29.7,
-21.6 and +28.5 mV on their own, so the old check had read mostly the
release transient at every corner.

5. Model
========

5.1 The event loop stalled at a period end
------------------------------------------

Time summed from substeps fell 0.9e-18 s short of the period end, and the loop
only stepped when the next event was more than 1e-18 s away, so after 280
locked periods the run hung. Events closer than 0.1 fs are now taken together,
and the time is set to each event as it is reached.

5.2 A negative reference step put an edge in the wrong period
-------------------------------------------------------------

Each reference edge was placed at the period start plus the offset, wrapped
into the period, so a step of -0.3 ns gave a 4.7 ns dn pulse of the wrong
sign. Reference edges are now numbered, and an edge that a step moves into the
past is taken at once. A test checks the sign in both directions.

5.3 The relock run ended before the loop settled
------------------------------------------------

The relock run lasted a fixed 1.3 us, and in a low-bandwidth case the 21 to 20
change had not settled by then, so relock_ns came out infinite and failed the
bench. The run now continues until the loop is locked and has stayed within
100 ppm for 300 ns, up to 6 us.

5.4 Decks wired by port name hid a wiring slip
----------------------------------------------

With the trim fault applied, which reverses the trim ports of cp, a fit deck
connected by port names still drove the right current segments, while the loop
connects by position. The fit decks now take each block's nets in the order of
the level files, and a test checks this with a reversed port list.

5.5 Subcircuits outside the netlist of a listed cell
----------------------------------------------------

The divider's start flop was first written as a second subcircuit in the file
of div23_tspc. The sign-off netlist of a cell holds that cell and the
subcircuits under it, so the start flop was missing and every bench that
includes the divider level stopped. It is now a leaf block of its own,
div23_tspc_start, listed among the cells.

5.6 The pump's charge per compare departs from its DC table (open)
------------------------------------------------------------------

After the 0.5 ns reference step the model settled in 288 ns against 223 ns on
transistors at tt, and in 263 against 163 ns at fast (loop bench, sign-off run
of 88b453e, schematic). With the integrating replica amplifier of 3.13 the
transistors settle in 173 ns at tt and the model still in 288 ns (66%). A
PFD, pump and filter deck shows that a 1 ns compare delivers 0.59 pC up and
0.43 pC down against 1.21 pC from the DC table, while compares of 30 ps held
for ten periods give a charge gain of 2.6 mA against 1.21 mA. The half that is
on puts its cascode and switch nodes on the output (1.37 pF down, 1.22 pF up,
against 0.19 pF idle), and they are precharged from a dummy node that recovers
in tens of nanoseconds, so each compare shares charge with nodes that
remember the last pulses. Three changes to the model were replayed on the
kept waveforms: the pulse droop (27% at tt, 61% at fast), the measured charge
per compare (29% and 64%) and a switched output capacitance (no settling).
Only the idle output capacitance on C2 was kept, because it is physically
there. The pump's pulse response must come close to its DC table, for
example with a dummy follower fast enough for a 0.5 ns pulse or with the
switches at the source side, or the model must carry these nodes as states
(3.15).

With the gate-steered pump (3.15 to 3.19) the model applies the charge per
compare measured in the same run. After the 0.5 ns step it settles in 283 ns
against 263 ns on transistors at tt (7.6%) and in 253 against 233 ns at fast
(8.6%) (sign-off run of 112660e, loop bench, schematic against model). At
slow the transistors settle in 228 ns, but the model stays above 100 ppm up
to the ratio step at 1.0 us, with the curves of 112660e and with those of the
committed charge grid (loop bench, slow, and its replay on the model bench's
parameters). The cause in the model is not traced.

The slow case was replayed on the model with the kept settling run and the
loop bench's parameters (slow, schematic, 20 compares a charge point). The
model reaches 73 ps of overshoot 75 ns after the step, against 112 ps on
transistors, and then decays with a time constant of about 100 ns, close to
R1 C1 (129 ns), so it is still 600 ppm off at 800 ns and 145 ppm at 980 ns;
the transistors come to 15 to 20 ps within 60 ns of their overshoot and drift
below 100 ppm from there. Replays that change one thing at a time gave:
the currents integrated beyond 200 ps scaled by 0.8, 1.2 and 1.5, or the
hand-over moved to 100 ps, no settling; the charge curve replaced by the line
S times the error, no settling; the whole curve scaled by 0.8, no settling,
and by 1.2, 293 ns. A deck of the same charge points printing every compare
showed that the incremental charge of +50 ps against 0 ps is 47 to 54 fC in
every compare from the first to the eighteenth, so the curve measured after
20 compares is not a steady state that the loop never sees; the zero-error
charge rings by about 10 fC with a period near 50 ns for the first 15
compares (3.20). The model's slow mode near the filter zero has a larger
share in the response than on transistors, and no change to how the model
applies the charge removes it. The row stays open at slow.

5.7 With the measured slope the first pump's loop crossed over near 16 MHz
--------------------------------------------------------------------------

The model now applies the charge per compare measured at each lock point and
takes bandwidth and phase margin from its slope S at the static offset. With
the switched-cascode pump of 3.15, S was 2.59 mA at trim 2 and 2.61 mA at
trim 1, which is 2.15 and 2.36 times the DC current at the lock voltage, and
the charge departed from S times the error by up to 65 and 68% between 20 and
200 ps from the static offset. The loop crossed over at 15.5 MHz with 41.2
degrees at ratio 20 and at 16.4 MHz with 39.2 degrees at ratio 21, so
bandwidth_max, bandwidth_trimmed_max and phase_margin failed (model bench,
tt, schematic). Trim code 0 still gave 14.4 MHz, so no trim table could have
brought the loop back, and S hardly followed the trim (2.61 mA at code 1
against 2.59 mA at code 2, whose DC current is 9% higher). With the steering
cascodes and the longer reset delay, S is 1.17 mA at trim 2 and 1.25 mA at
trim 1 (0.97 and 1.12 times the DC current), the departure is 17 and 30%, and
the loop crosses over at 7.52 MHz with 55.9 degrees and at 8.43 MHz with 54.5
degrees. Relock takes 445 ns and cold start 5.58 us (model bench, tt,
schematic, trim table of the DC current). The departure still exceeds the 10%
of the charge rule, which the pump bench judges.

5.8 Tests of charges and capacitances passed at any value
---------------------------------------------------------

pytest.approx allows an absolute error of 1e-12 unless told otherwise, which
is larger than a charge in coulombs or a capacitance in farads. The filter's
charge test and the node capacitance test therefore passed with any value,
and a doubled charge per compare in the loop passed the first charge test.
These comparisons now give a relative tolerance and no absolute one, and a
doubled or sign-swapped charge fails them.

5.9 A swap of the trim weights stayed inside the bandwidth window
-----------------------------------------------------------------

The planted fault that swaps trim2 and trim0 at the pump's ports was not
caught: bandwidth_trimmed_max passed with it at every corner (sign-off run of
e8dfab5, faults). The trim table generated from S holds codes 0 to 4, and the
swap leaves codes 0, 2, 5 and 7 as they are. Where it acts, code 3 takes the
current of code 6 (1.23 times) and code 4 that of code 1 (0.79 times) at the
lock voltage (DC table, typical, slow and fast parameters of tests/cases), but
S falls against the DC current as the code rises, so the estimated bandwidths
with the fault are about 9.5 MHz at ratio 20 (typical and slow) and 6.5 MHz at
ratio 21 (slow), inside the 6.4 to 9.7 MHz of the trimmed rows. The fault
stays listed as a miss. By count of units, the swap makes the current fall
from code 3 (12 units over the base) to code 4 (2 units), which the pump
bench's trim step row would judge; that was not run, and it is no row of the
model.

With the charge curves of 4.21 the same fault gave 10.02 MHz at ratio 20 at
tt against the 9.7 MHz of bandwidth_trimmed_max, 1.23 times the 8.14 MHz
without it, and 9.30 and 8.79 MHz at slow and fast (fresh-clone run of
e673282, faults stage, model fitted to the schematic), so the row now
catches it. The estimate above came from the parameters of tests/cases,
fitted with the 20-compare decks before the cells were drawn.

5.10 A failed band search gave a lock offset
--------------------------------------------

The model bench counted failed searches but took lock_offset_max_v from the
bands that failed searches had stored, so a failed search could pass
search_lock_offset. Any failed search now leaves the figure out, so that the
row fails as not measured. At slow no search failed and the offset is
0.116 V (model bench, slow, signoff sim, schematic with the wired view).

6. Controller
=============

6.1 A lost lock with vctrl on the rail ran lock wait out
--------------------------------------------------------

The cocotb loss-of-lock case steps the oscillator by four bands and holds the
step until the loss is seen. After the step was removed vctrl stayed near
1.15 V, where the band is flat, and the 3.5 ns phase error walked back at about
10 ps a reference period, so four lock windows passed and cal_fail rose. A loss
of lock now holds and aligns the loop from the stored band and trim for 8
cycles before lock wait, and the case locks again 630 ns after the loss. The
model's copy of the sequence follows the same path.

6.2 Icarus rejected a variable index into a two-dimensional trim array
----------------------------------------------------------------------

The trim registers were first one packed array indexed by ratio and band, and
Icarus Verilog 13 stopped with "Array index expressions must be constant
here". The table is now two arrays, one for each ratio, chosen by a
multiplexer.

6.3 The restart bit read back as set
------------------------------------

CTRL returned the internal restart pulse in bit 2, and a read on the cycle
after a restart write saw it set. Bit 2 now always reads 0.

7. Layout
=========

The entries below come from layout/div23_cml.py, its own wiring check and the
kit's KLayout DRC decks (main and maximal), run on the GDS of cell 2 unless an
entry names cell 1.

7.1 Wires going down crossed wires coming up in the first floorplan
-------------------------------------------------------------------

The first build of cell 2 gave the script's wiring check 40 faults between
nets on Metal2 to Metal4. Ten were pads exactly 0.21 um apart, or diagonal
neighbours whose corners lay far enough apart, which the deck accepts, and
the check now measures spaces as the deck does. The other 30 would have been
shorts or space errors.
Most were a wire coming down from one row to a low track of its channel that
ran past a wire coming up from the row below to a higher track at the same
place. The loads of each latch sat over the drains of the other output, and
the gates of the mod pair sat over the drains of its gate switches. Each
channel now gives its upper tracks to wires that come down and its lower
tracks to wires that come up, and each load sits over the drains of its own
output. Two smaller faults went with them. The gate pad of the 0.3 um finger
of xp_n came within 0.205 um of its drain pad, so the gate via now sits
0.12 um lower. The bias end of xshift landed on the vss spine of the
capacitor lane, so it now shares the spine of xcbias, which carries bias too.
The check reports no fault in either cell.

7.2 Two landings of one net merged their Via2 cuts
--------------------------------------------------

Where two wires of one net reach the same track less than 0.45 um apart (the
load and a drain of fo_n in latch 2), each drew a Via2, and the overlapping
cuts formed one cut of 0.23 by 0.19 um that V2.a refuses (2 errors). The
second landing now joins the first on Metal2 and draws no cut of its own.

7.3 The fi_p and fi_n labels were off their TopMetal1
-----------------------------------------------------

The pin of each input was placed at the centre of the smaller coupling
capacitor, while the TopMetal1 bridge between the two top plates runs at the
centre of the larger one, so Pin.g found each pin without metal under it
(2 errors). The label now takes the position of the bridge.

7.4 The well ties left slivers of nBuLay under NBL.a
----------------------------------------------------

The maximal deck grows nBuLay inside every NWell that is wider than about
3 um. Around the park pairs of latches 3 and 4 the grown layer met the
nBuLay that the ntap1 PCell draws and left pieces narrower than 1 um
(4 errors). The NWell is now widened by 1.3 um around each tie, so the grown
layer covers the nBuLay of the tie whole.

7.5 The 0.3 um finger had too little Metal1 under its vias
----------------------------------------------------------

The source and drain pads of xp_n (w = 0.3 um) cover the whole finger, which
left 0.061 um2 of Metal1 against the 0.09 um2 of M1.d (2 errors). Pads on
fingers under 0.6 um are now 0.32 um wide.

7.6 The far end of the mod column was out of reach of its ties
--------------------------------------------------------------

The mod column is the widest in the cell. xmi_n lay more than 20 um from the
substrate tie in the lane of the column (LU.b), and xmi_p lay as far from the
well tie at the start of its PMOS group (LU.a). A second substrate tie now
closes row E of the column, and each well tie sits in the middle of its
group. Both cells then passed DRC with no error.

7.7 The clock lines of the first clean layout were not matched
--------------------------------------------------------------

In the first layout that passed DRC and LVS, the extracted wiring of cell 1
put 18.6 fF on ck_p and 25.1 fF on ck_n (signoff extract, cell 1). The four
clock tracks ran in the order ck_p, ck_n, eck_p, eck_n, so ck_n had eck_p of
the opposite phase beside it (7.9 fF) and ck_p had no neighbour on its outer
side. The tracks now run in the order ck_p, eck_p, a free track, eck_n, ck_n,
so each clock line has at most a neighbour of its own phase. The coupling
capacitors also moved to the foot of their stacks, just above the clock
channel, which took the Metal4 drop of each clock line from about 54 um to
3 um. The extracted wiring is now 18.7 fF on ck_p and 20.4 fF on ck_n.

7.8 The two lines of each output pair ran side by side
------------------------------------------------------

The p and n lines of every latch output shared adjacent tracks and adjacent
spines at the 0.5 um pitch. Their coupling, which a differential swing
doubles, was 12.0 fF between fo_p and fo_n, 10.9 fF between mo_p and mo_n,
6.0 fF between q1_p and q1_n and 6.2 fF between q4_p and q4_n (signoff
extract, cell 1). The tracks of each channel and the spines of each lane now
alternate between pairs, and a free track parts the sample and hold nodes of
the clock pairs. The same couplings are now 1.5, 2.4, 1.7 and 1.7 fF, and
fo_n carries 22.0 fF of wiring in all instead of 27.8 fF. Both cells pass DRC
with no error, and LVS matches 76 devices and 15 ports in cell 1 and
78 devices and 14 ports in cell 2 (signoff run of signoff/div23_cml.toml,
drc, lvs and pex).

7.9 Cell 1 on the extracted layout misses 4.5 GHz at slow (open)
----------------------------------------------------------------

The cell speed bench was run by hand at single input frequencies, with the
slow header that signoff writes and the netlists of signoff extract for both
cells. Cell 1 divides at 3.8 GHz and fails at 4.0 GHz, where with p high it
swallows in every fourth output period instead of every second. The cell2
bench divides at 2.0 GHz into cell 2 and fails at 2.25 GHz, where cell 1
already miscounts. The schematic reaches 4.7 GHz with 2 fF of estimated wire
on each net (cell1 bench, slow, schematic), and the layout's devices without
their wiring reach 4.7 GHz too. The wiring is 509.0 fF in cell 1 and
523.1 fF in cell 2. Each latch output of cell 1 carries 11 to 22 fF, of which
3 to 5 fF goes to ground and the rest to neighbouring wires. With the wiring
of both cells scaled to 30% cell 1 divides at 4.5 GHz, and at 50% it still
fails. Each cell's wiring alone, with the other's removed, breaks 4.5 GHz.

Three further layout changes were tried and taken back. A track pitch of
0.8 um lowered fo_n to 17.9 fF, but cell 1 still failed at 4.2 GHz and the
taller cell broke LU.b. Fingers of at most 2 um, tried before the pairs were
parted, shortened the rows but widened every column, and fo_n rose from 27.8
to 38.7 fF. Latch 4 moved beside latch 1 cut fo_n to 16.8 fF but raised mo_p
to 22.4 fF, and cell 1 still failed at 4.0 GHz. With one shared channel a
row across all latches, each latch output of cell 1 runs 65 to 110 um, and
the row needs about a third of that. That takes a compact layout of each
latch with short channels of its own, or more speed in the schematic, whose
margin over 4.5 GHz is 4%.

The faster sizes of 7.10 and 7.11 met the row at slow but broke the divider
on the extraction, and they were taken back (7.16).

7.10 Cell 2 returned mi to cell 1 too late
------------------------------------------

Probes of the cell1 bench at 5.0 GHz at slow showed that the mod pulse of
latch 3 in cell 1 peaked only 0.06 to 0.22 V above zero, so latch 4 barely
toggled and the swallow went astray (cell1 bench, slow, schematic). The mi
pair of cell 1 is driven by latch 3 of cell 2, which ran at 0.2 mA on
1.9 kohm into the 16 um and 8 um gates of the AND pair. Sample, hold and
clock pairs at 0.7 times their former widths, at the same current, raised
the schematic from 4.8 to 5.2 GHz. At 0.5 and 0.6 times the latches lost
the swallow, and halving the AND pair of cell 1 without a faster driver
failed at 5.5 GHz. Latch 3 of cell 2 now runs at 0.4 mA on 0.94 kohm and
the AND pair of cell 1 has half its former width. The schematic then
divides at 5.8 GHz and fails at 6.1 GHz (cell1 bench, slow, schematic,
single points).

7.11 Division by 2 stalled on the extracted layout at 5.0 GHz
-------------------------------------------------------------

With the sizes of 7.10, the extracted cell 1 still swallowed correctly at
5.0 GHz at slow, but with p low its output stalled (cell1 bench, slow,
extracted, single points). Latch 2 drives the sample pairs of latches 1 and
3, 17 to 21 fF of wiring of its own and, through the coupling capacitors,
the clock lines of cell 2 (18 to 25 fF each). A faster latch 2 alone
(0.8 mA) restored division by 2 but broke the swallow at 5.0 GHz. All four
latches of cell 1 now run at 1.25 times their former current at the same
0.4 V swing: latch 2 at 0.75 mA on 0.5 kohm and the others at 0.5 mA on
0.75 kohm. Cell 1 then divides at every point from 4.0 to 5.4 GHz at slow.

7.12 The extracted cell 1 miscounted at fast from 4.8 GHz
---------------------------------------------------------

At fast the extracted cell 1 divides by 2 at every point but, with p high,
puts a period of 4 input cycles into the 3 2 pattern from 4.8 GHz on
(2 4 3 or 3 2 4 3), so its fmax is 4.7 GHz against 5.4 GHz at slow
(signoff sim, cell1, fast, extracted). A clean count at 4.8 GHz is needed
by the divider at every corner. The schematic divides at 5.0 GHz at fast. The
layout before 7.10 and 7.11 failed at 4.8 GHz at fast too, with every
second swallow missed (2 3 2 2), so the fault comes with the wiring rather
than with the new sizes. Restoring the full width of the AND pair of cell 1
did not clear it. The swallow depends on the mi window from cell 2 and on
lp, the CMOS mod2 line that runs across the whole cell. The extraction puts
46.9 fF of wiring on lp in cell 1 and 56.2 fF in cell 2, 22 to 23 fF of it
to lc, where the schematic has gate loads only (signoff extract, both
cells). The lc and lp tracks ran side by side in two channels and their
spines in the mod lane, so every edge of mod3 on lc kicked lp, the enable of
latch 1 and the second gate of the end-of-cycle tails. One track or spine of
another net now parts them in each place, which leaves 6.4 fF between lc and
lp in cell 1 and 6.0 fF in cell 2. The extracted cell 1 then divides at 4.8
and 4.9 GHz at fast (cell1 bench, fast, extracted, those two points).

7.13 The schematic bench found no operating point with p high at slow
---------------------------------------------------------------------

With the sizes of 7.11, the cell1 bench on the schematic at slow stopped at
its first point: the operating point of the run with p high failed in source
stepping and then in the transient fallback (timestep too small), while the
runs with p low converged (signoff sim, cell1, slow, schematic). The deck
allowed source stepping only, because gmin stepping alone fails on the CML
latches. It now allows ten gmin steps before source stepping, and the same
point then converges in all three runs.

7.14 The schematic of the faster sizes miscounted at slow at the low end
------------------------------------------------------------------------

With the operating point of 7.13, the schematic of the sizes of 7.11 fails
at slow at 3.5 and 4.0 GHz and divides at 4.2, 4.5 and 5.0 GHz. At 3.5 GHz
it divides by 3 in every period with p low, as if latch 4 stayed set, and at
4.0 GHz it gives 2 4 2 2 6 with p high (cell1 bench, slow, schematic, single
points and signoff sim). The extracted layout divides at 3.5, 3.7 and 4.0
to 5.4 GHz at slow, and the sizes of 7.10 without the higher currents of 7.11
divide at 4.0 GHz on the schematic. Benches that use the schematic cells,
such as the divider bench, can therefore miscount at slow below 4.2 GHz. The
cause has not been found.

7.15 The extracted divider stalled at 4.8 GHz at slow
-----------------------------------------------------

With both cells extracted, the divider bench at slow counted 20 and 21 at
3.5 GHz but gave no fdiv edge at 4.8 GHz (divider bench, slow, extracted).
Cells 1 and 2, cell 3 and cell 4 all toggled, but mod2, the CMOS copy of cell
2's latch 3, peaked at 0.82 V of 1.14 V, and the retime flop never took it.
That copy drives lp of cell 1, whose wiring alone is 41.8 fF in the layout,
besides the gates of its enable, gate switches and park pairs and the retime
input, from an inverter of 6 and 3 um. The inverter is now 12 and 6 um. The
same deck at 4.8 GHz then gave mod2 a peak of 0.97 V and three periods of 20
input cycles (single case of the divider bench's deck, slow, extracted).

7.16 The divider with the faster cells miscounted, so they were taken back (open)
---------------------------------------------------------------------------------

With the sizes of 7.10 and 7.11, the inverter of 7.15 and lc and lp parted
(7.12), both cells met their rows on the extraction at slow and fast (cell1
5.4 GHz at slow and 4.9 GHz at fast, cell2 2.6 GHz at fast, 0.1 GHz steps),
but the divider bench with both cells extracted still gave no fdiv edge at
4.8 GHz at slow and one wrong count at fast, and the release bench a first
period one cycle off at slow (divider and release benches, slow and fast,
extracted). The single case of 7.15 counted because it ran without the
bench's earlier cases and its own source trim. The schematic of those sizes
miscounts at slow below 4.2 GHz (7.14), so the PLL could take neither view.
The cells are back at the sizes of 7.9, which every PLL bench meets on the
schematic, and the PLL configuration simulates them as schematic. The layout
keeps lc and lp apart. The cause of the divider's failures with the faster
cells on the extraction is not found, and the compact floorplan of 7.9 is
still the next step.

7.17 The PLL moved with the fixed cells on the schematic
--------------------------------------------------------

The fixed-size cells carry no estimated wire loads on their internal nets,
because the drawn cells can hold no ideal capacitor, where the
parameterised cell had 2 fF on each. In the fresh-clone sign-off run of
cbb8687, with the PLL's benches on these schematic cells, the ten-cycle
transistor run at slow found no operating point (transient operating point,
timestep too small at ref_in), so the loop rows had no figure at slow. The
same deck with the lock voltage of the run of c15adb2 (0.5918 V against
0.5921 V) fails in the same way. At tt the settling run gave a phase settling
of 223 ns against 263 ns, a ratio settling of 493 ns against 563 ns,
68.7 ppm against 44.8 ppm, and a phase-step agreement of 29.1% against 9.5%
(loop bench, tt and slow, schematic, against the run of c15adb2). The same
ten-cycle deck at slow finds its operating point once 2 fF is put back on
each of the 35 and 36 internal nets of the two cells (a copy of the run's
netlist, first time points only), so the missing wire loads are the cause at
slow. The PLL must therefore simulate these cells with their wiring, from the
extraction or with estimated loads, and the settling at tt must be read again
with them. These cells are not in the PLL's landed configuration.

The PLL's benches now simulate a wired view of the drawn cells, which make
wired writes to build/wired from each cell's schematic with 2 fF on each
internal net, the estimate that every other schematic block carries. The
loop bench at slow then finds its operating point, counts exactly and locks
at 90.9 ppm with a phase settling of 233 ns, and at tt it locks at 51.5 ppm
with a phase settling of 263 ns and a phase-step agreement of 9.5% (signoff
sim of the loop bench at slow and at tt, schematic with the wired view). The
extraction puts 9 to 13 fF on each latch output (7.24), so this view is
lighter than the drawn cells, and the PLL takes the extraction only once
cell 1 divides at 4.8 GHz at slow. With the wire loads the mod3 margin at
slow fell from 11.5 to 2.6 ps at 4.8 GHz (divider bench, fresh-clone runs of
cbb8687 and 0728e1c), still met but now the divider's thinnest figure.


7.18 The first two-tier floorplan left the latch outputs as loaded as before
----------------------------------------------------------------------------

The two-tier floorplan of 7.24 first kept the old device cells, whose gate
contact lies opposite the drain. Each latch output then left its sample and
hold row at both ends, its drains into one channel and the gates that it
drives into the next, and still carried 12.9 to 19.7 fF in cell 1 against
10.9 to 22.0 fF before (signoff extract, cell 1). fo_p alone ran 22.9 um on
Metal2 exits, 45.1 um on Metal3 and 47.0 um on Metal4 spines. Magic puts
0.88 fF between drain and source of one 8 um pair of fingers extracted alone,
so about 3 fF of each output lies within its devices, and only the wiring can
be cut. The sample, hold, keep and swallow devices and the mod pair now take
their gate contact on the drain side, with the gate via over the last stripe,
1 um from the drain exit, so that each output meets all its pins in the
channel beside its row. Those rows line up at that channel, the spines
between the tiers stand over the gate that they feed, and free tracks part
the outputs. The latch outputs of cell 1 then carry 8.9 to 13.3 fF.

7.19 Port labels fell off the 5 nm grid
---------------------------------------

A label at the middle of a track took an odd coordinate, and
metal3_pin_Offgrid found 8 pin corners off the 5 nm grid in each cell.
Label positions are now rounded to the grid.

7.20 Two landings of one net under 0.5 um apart left a notch
------------------------------------------------------------

The landings of 7.2 were joined only when closer than 0.45 um. In the new
rows two landings of one net lay between 0.45 and 0.5 um apart, which left
less than 0.21 um between their pads (M2.b 2 and M3.b 4 errors, cell 2).
Landings closer than a pad and a space (0.5 um) now join on Metal2.

7.21 The far ends of two A rows were out of reach of their ties
---------------------------------------------------------------

With the mod pair at the end of row A of latch 3, and xout_n and xmi_n moved
to row A of the mod column, devices lay more than 20 um from the substrate
tie in the lane (LU.b, 2 errors in each row, cell 2). Each of those rows now
ends in a substrate tie.

7.22 xp_n in row A put its vss stack too close to its drain
-----------------------------------------------------------

Moved to row A with xout_n, xp_n (0.3 um finger) tied its source to vss
through a via stack, whose 0.4 um pad came within 0.165 um of its drain pad
(the script's wiring check, cell 1). xp_n stays in row E, where its source
reaches the rail directly.

7.23 A shifted latch 2 shorted ibias to vss
-------------------------------------------

A trial that pushed latch 2 against the lane of its column gave its axis the
name of the centre of the capacitor lane. xshift then moved 10 um to the
left under the lower rail, and LVS found ibias shorted to vss in both cells.
With the name fixed, the shift took 0.4 to 0.9 fF off q1 and fo of cell 1,
but cell 1 then divided only at 4.0 GHz at slow against 4.2 GHz without it
(signoff sim, cell1, slow, extracted), so the shift was taken back.

7.24 The compact floorplan of the gated cells (open)
----------------------------------------------------

The floorplan of 7.9 ran one channel a row across all four latches. Both
cells now stand in two tiers mirrored about a vdd rail in the middle, with
latches 1 and 2 in the upper tier over latches 4 and 3. q1 and fo pass between
neighbouring latches in one channel, and q4 and fo reach the other tier on a
spine over the gate that they feed. Each latch has its own part of every
row, with its pairs and loads mirrored about its axis, and the gated tails
and their switches stay below latches 3 and 4. The mod pair stands at the
end of row A of latch 3 and xout_n and xmi_n in row A of the mod column, and
each coupling capacitor sits above its own clock channel, which took eck_p
and eck_n of cell 1 from 25.3 and 26.2 fF to 11.3 and 12.0 fF. lp runs
between free tracks and stays a free track or spine away from lc. The long
lines run at 0.75 um pitch, and the channels beside the vdd rail keep
0.5 um. The following table gives the wiring of each latch output in the
layout of 7.12 and in the new one (signoff extract).

======  ==============  =============  ==============  =============
net     cell 1 before   cell 1 after   cell 2 before   cell 2 after
======  ==============  =============  ==============  =============
q1_p    13.8 fF         8.9 fF         10.4 fF         6.3 fF
q1_n    10.9 fF         9.7 fF         8.4 fF          7.7 fF
fo_p    18.5 fF         12.1 fF        14.7 fF         10.0 fF
fo_n    22.0 fF         13.3 fF        18.7 fF         11.1 fF
mo_p    17.2 fF         11.2 fF        14.6 fF         9.4 fF
mo_n    17.3 fF         10.3 fF        15.3 fF         8.5 fF
q4_p    15.3 fF         9.6 fF         12.7 fF         9.0 fF
q4_n    16.6 fF         10.3 fF        13.2 fF         9.2 fF
======  ==============  =============  ==============  =============

Both cells pass DRC with no error, and LVS matches 76 devices and 15 ports
in cell 1 and 78 devices and 14 ports in cell 2 (signoff run of
signoff/div23_cml.toml, drc, lvs and pex). The wiring in all is 422.9 fF in
cell 1 and 402.3 fF in cell 2, against 506.5 and 520.6 fF. lp of cell 1
carries 29.6 fF against 44.4 fF, and mo of cell 2, which drives that lp in
the cell1 bench, 2.6 fF against 19.3 fF. The cells grew to 133.4 by 151.3 um
(20195 um2) and 136.2 by 135.0 um (18384 um2), from 14061 and 12489 um2,
because the upper tier leaves the width of the mod column empty. The
following table gives fmax and the current with 4.0 GHz into the buffer from
the cell benches (signoff sim, each cell and corner, extracted, 0.2 GHz
steps), with the fmax of the layout of 7.12 from the fresh-clone run of
cbb8687.

======  ===========  =========  ============  ===========  =========  ==========
corner  cell 1 fmax  cell 1 mA  before        cell 2 fmax  cell 2 mA  before
======  ===========  =========  ============  ===========  =========  ==========
tt      4.8 GHz      2.319      4.0 GHz       2.6 GHz      0.874      2.6 GHz
slow    4.2 GHz      2.414      fails at 4.0  2.2 GHz      0.915      2.1 GHz
fast    4.8 GHz      2.202      fails at 4.0  2.5 GHz      0.843      2.5 GHz
======  ===========  =========  ============  ===========  =========  ==========

Cell 1 meets 4.5 GHz at tt and fast but not at slow, and cell 2 misses
2.25 GHz at slow. Cell 2 divides at the top of the sweep at tt, so its fmax
there is 2.6 GHz or more. At slow cell 1 splits or misses the swallow with
p high from 4.4 GHz, giving periods that are not whole input cycles, and
from 4.6 GHz division by 2 fails as well, which also ends the cell2 bench at
2.3 GHz. With the wiring of either cell taken out of the netlist, cell 1
divides at 4.6 GHz at slow, but with the wiring of both scaled to 70% it
still fails there (cell1 bench by hand at single points, slow, extracted).
Most of the remaining wiring lies within the devices and their exits, so
slow still needs more than 30% less wiring in both cells together, or more
speed in the schematic.

7.25 The narrower pairs of 7.10 on the two-tier floorplan (adopted, 7.32)
-------------------------------------------------------------------------

The sizes of 7.10 were tried again on the floorplan of 7.24, without the
higher currents of 7.11 and without the inverter of 7.15. The sample, keep,
swallow, enable, hold and clock devices of cell 1 are 0.7 times their widths
at the same currents, the AND pair of its latch 3 is 5.6 and 2.8 um, and
latch 3 of cell 2 runs at 0.4 mA on 0.94 kohm. Both cells pass DRC with no
error, and LVS matches 76 devices and 15 ports in cell 1 and 78 devices and
14 ports in cell 2 (signoff run of signoff/div23_cml.toml, drc, lvs and pex).
The latch outputs of cell 1 carry 7.9 to 12.1 fF against 8.9 to 13.3 fF, and
the wiring in all is 397.6 fF in cell 1 and 405.9 fF in cell 2. Cell 1 is
133.4 by 142.1 um and cell 2 136.2 by 139.0 um. The following table gives
fmax and the current with 4.0 GHz into the buffer (signoff sim, each cell and
corner, extracted, 0.2 GHz steps).

======  ===========  =========  ===========  =========
corner  cell 1 fmax  cell 1 mA  cell 2 fmax  cell 2 mA
======  ===========  =========  ===========  =========
tt      5.2 GHz      2.223      2.6 GHz      1.071
slow    4.8 GHz      2.304      2.4 GHz      1.114
fast    5.2 GHz      2.107      2.5 GHz      1.022
======  ===========  =========  ===========  =========

Both cells meet their rows at every corner. Cell 1 divides at the top of
the sweep at tt and fast, and cell 2 at tt. At slow cell 1 stalls at
5.0 GHz with p low and p high, and in the cell2 bench it divides by 4 there
with p low. Cell 2 draws about 0.2 mA more, which is the current added to
its latch 3, and cell 1 about 0.1 mA less at the same tail currents.

On the schematic with the wired view, the divider bench counts exactly at
slow and at fast, with fo2 duty cycles of 46.7 to 48.8% at slow and 51.1 to
54.3% at fast. The mod3 margin at slow fell from 2.6 to 0.09 ps, at 4.8 GHz
and ratio 20, with 4.6 ps at ratio 21 and 220 ps at 3.5 GHz, and it is
213.3 ps at fast (divider bench, slow and fast, schematic). The row is met
with no margin left, and its cause was not probed. The miscount of 7.14 did
not return, and the divider counts 20 and 21 at 3.5, 3.7, 4.0, 4.2 and
4.8 GHz at slow (divider sweep, slow, schematic with the wired view).

With both cells extracted, the divider sweep at slow counts 20 and 21 at 3.5
and 4.0 GHz and 20 at 4.2 GHz, and reports ratio 21 at 4.2 GHz and both
ratios at 4.8 GHz as stalled after two periods (divider sweep, slow,
extracted). The same three cases run over six periods count exactly in
every period. Their first fdiv edge comes at 8.49 ns at 4.8 GHz and 9.79 ns
at 4.2 GHz, against 7.58 and 8.31 ns with the wired view, because the first
mod2 pulse rises about 1 ns later. The sweep counts from 3 ns over 4.25
division periods, so the fourth edge falls after the end of the run. The
stall of 7.15 did not return, and mod2 peaks at 1.055 V of 1.14 V with the
inverter of 6 and 3 um (cases of the sweep's deck over six periods, slow,
extracted and wired view). At tt and at fast the extracted divider counts 20
and 21 in seven periods at 3.5 and 4.8 GHz (cases of the sweep's deck, tt
and fast, extracted). The sweep's count window must be longer before it can
judge the extracted cells, and the release bench was not run with them.

The mod3 margin, measured as the divider bench measures it on the same
deck, is 0.09 ps with the wired view, as in the bench, but -75.2 ps at ratio
20 and -74.9 ps at ratio 21 with both cells extracted (cases of the sweep's
deck at 4.8 GHz over six periods, slow). mi_b then reaches latch 3 of cell 2
75 ps after its window opens, and the latch still takes it, so the count
holds, but the divider_mod3_margin row would miss on the extraction.
At ratio 20 the extracted margin is 155 ps at 3.5 GHz, 52 ps at 4.0 GHz and
17 ps at 4.2 GHz, against 220 ps at 3.5 GHz with the wired view, so it falls
through zero near 4.3 GHz (the same deck, slow, extracted). The mod3 return
on the extraction is therefore the next limit of the divider at slow.

7.26 The inverter of 7.15 took the rest of the mod3 margin
----------------------------------------------------------

With the sizes of 7.25 and the mod2 inverter of cell 2 at 12 and 6 um, as in
7.15, both cells pass DRC and LVS, and cell 2 grows to 138.2 by 139.0 um
with 409.7 fF of wiring. Cell 2 divides at 2.5 GHz at fast with 1.042 mA
(cell2 bench, fast, extracted). The extracted divider sweep at slow gives
the same entries as in 7.25, and the case at 4.8 GHz and ratio 20 counts 20
in all six periods (divider sweep and a case of its deck, slow, extracted).
On the schematic, however, the divider bench at slow gives a mod3 margin of
-0.60 ps at 4.8 GHz and ratio 20 and misses the row, although it still counts
exactly (divider bench, slow, schematic). mod2 already peaks at 1.055 V
without the larger inverter (7.25), so it was taken back.

7.27 The mod3 return was too slow for the extracted cells (adopted, 7.32)
-------------------------------------------------------------------------

With the sizes of 7.25 and both cells extracted, cell 2's mi_b fell 75 ps
after latch 3's window had opened, at 4.8 GHz and ratio 20 at slow (7.25).
The edges of one return on that deck give its parts: 131 ps from q3 in
latch 3 of cell 3 through the two mo inverters into mod3, and 71 ps through
cell 2's mi inverter into mi_b. Before q3, 105 ps passed from cell 2's output
crossing to the amplifier output of cml2cmos, 72 and 93 ps through its two
inverters into fo2, and 126 ps from fo2 to q3 (the same deck with the mq copy
below added, which moves only the part after q3). The mo pair carried the
80 fF of the gating switches of both CML cells as well as cell 2's mi pair,
and cml2cmos drove about 60 fF of clock gates and the search counter from a
2 um inverter, so each of these stages took two to three times a loaded
inverter delay at slow.

The fix is at the three causes. Cell 3 gives cell 2 its own copy of mo, mq,
from a second inverter pair of 4/2 um and 12/6 um, so the gating switches
stay on mod3 and off the return, and the first mo inverter is halved, to
take half the load off q3. Latch 3 of the TSPC cell runs at drive 3 instead
of 2.2. cml2cmos runs at 400 uA instead of 200 uA with its mirror devices
and tail doubled, and its inverters are 4/4 um and 12/6 um instead of 2/2 um
and 4/2 um (the first inverter and the pair then moved again for the duty
cycle, 7.28). The drawn cells did not change. The following table gives the
margin on the same deck as each change was added (a case of the divider
sweep's deck over 16 ns, 4.8 GHz, ratio 20, slow, both cells extracted). In
these trials the pair of cml2cmos was doubled with its mirror.

================================================================  ==========
change                                                            margin
================================================================  ==========
none (7.25)                                                       -75.2 ps
mq alone                                                          -43.4 ps
cml2cmos at 400 uA alone                                          -51.3 ps
cml2cmos at 400 uA, inverters 3/3 and 8/4 um                      -17.7 ps
the same with mq                                                   15.2 ps
the same with inverters 4/4 and 12/6 um                            18.6 ps
mq, 400 uA, 3/3 and 8/4 um, first mo inverter halved               22.9 ps
mq, 400 uA, 3/3 and 8/4 um, latch 3 at drive 3                     31.9 ps
mq, 400 uA, 4/4 and 12/6 um, mo inverter halved, drive 3           41.1 ps
================================================================  ==========

With the last row's sizes the divider bench gives a mod3 margin of 40.8 ps
at slow with both cells extracted, with an exact count and fo2 duty cycles
of 46.0 to 48.4%, and 98.0 ps with the cells' schematic and estimated wire
loads, with duty cycles of 46.5 to 48.6% (divider bench, slow, signoff
sim). Over 4.25 division periods the extracted divider's fourth fdiv edge
fell after the end of the run at 4.8 GHz, as in the sweep of 7.25, so the
bench on that branch runs for 5.25 periods. The extra 200 uA of cml2cmos
costs 0.24 mW at 1.2 V.


7.28 The extracted divider's fo2 duty cycle at fast (adopted, 7.32)
-------------------------------------------------------------------

With both cells extracted and the cml2cmos of 7.27, the divider bench gave
fo2 duty cycles of 50.5 to 55.9% at fast, above the 55% of
divider_duty_max, against 46.9 to 49.5% at tt and 46.0 to 48.4% at slow
(divider bench, each corner, extracted). The duty cycle changes from one
fo2 period to the next within a division cycle: at 4.8 GHz and ratio 20 it
ran 51.9, 52.6, 53.8, 56.0 and 52.0% over the five fo2 periods at fast,
51.6 to 55.6% with the cml2cmos of before 7.27, and 51.7 to 53.1% with the
cells' wired schematic (cases of the divider sweep's deck, fast). Cell 2's
own output crossing moves only from 47.1 to 49.0% over those periods. The
amplifier output of cml2cmos, which rises slower than it falls, is above
its mid-level for 38.7 to 43.8% of each period, and the first inverter,
whose trip point sits low to make up for that slow rise, turns it into the
rest. So the converter's slow, asymmetric edge multiplies the small changes
of the extracted cell 2's output from period to period, and its trip point
had been set at slow alone.

The trials ran on the same deck at 4.8 GHz and ratio 20, each at fast and
slow, and gave the following fo2 duty cycles.

=============================================================  =============  =============
cml2cmos                                                       fast           slow
=============================================================  =============  =============
of 7.27: pair 4 um, inverter 1 of 4/4 um                       51.9 to 56.0%  46.4 to 47.9%
inverter 1 of 5/3 um                                           46.8 to 51.1%  42.0 to 43.4%
inverter 1 of 3/5 um                                           no run         51.7 to 52.9%
inverter 1 of 3/3 um                                           52.9 to 56.8%  47.8 to 49.3%
two amplifiers on swapped inputs, first inverters coupled      53.6 to 65.9%  50.9 to 55.6%
pair 2 um                                                      52.3 to 55.8%  50.1 to 51.7%
pair 2 um, mirror 2 um                                         19.2 to 36.1%  36.5 to 38.2%
pair 2 um, inverter 1 of 4.3/3.7 um                            51.0 to 54.6%  48.8 to 50.4%
pair 2 um, inverter 1 of 4.5/3.5 um                            50.2 to 53.8%  47.9 to 49.6%
=============================================================  =============  =============

The 3/5 um run at fast stopped at its operating point. The trip point moves
the duty cycle by 4 to 5 points per um moved from one device of inverter 1
to the other, the same way at both corners, so on its own it cannot close
the 5-point spread between slow and fast. The doubled pair loaded cell 2's
output twice and had lowered the duty cycle at slow by 3 points, while
hardly moving it at fast. The two-amplifier converter loaded cell 2's
outputs with two pairs each, and the changes from period to period grew.
The fix keeps the 400 uA of 7.27 on the 2 um pair, with inverter 1 at
4.5/3.5 um, which gave 46.8 to 48.5% at tt on the same deck.
The divider bench with both cells extracted then counts exactly at every
corner, with fo2 duty cycles of 46.9 to 49.2% at tt, 47.5 to 49.1% at slow
and 49.6 to 54.0% at fast, and mod3 margins of 146.2, 33.3 and 220.3 ps
(divider bench, each corner, signoff sim, extracted). A converter whose
edges rise and fall alike would remove the cause; the fast corner keeps
1.0 point of the row.

7.29 The loop's lock at slow with the divider of 7.25 to 7.28
-------------------------------------------------------------

With the cell sizes of 7.25 and the mod3 return and converter of 7.27 and
7.28, the loop bench at slow ends with a frequency error of 136.7 ppm in its
last 100 ns with both cells extracted, and 136.1 ppm with their wired
schematic, against the 100 ppm of lock_every_corner. With the converter of
7.27 (pair 4 um, inverter 1 of 4/4 um) it gave 91.1 ppm extracted and
159.9 ppm wired (loop bench, slow, signoff sim, each of the four). With the
converter of 7.27 and both cells extracted, the loop locks at tt and fast
at 42.5 and 4.5 ppm, with phase-step agreement of 13.8 and 6.3% and
ratio-step agreement of 4.0 and 2.2% (the same bench at tt and fast).

The error in the last window is the tail of the relock after the 20-to-21
ratio step at 1.0 us. The transistors come within 100 ppm 538 ns after the
step (extracted, converter of 7.27), 643 ns after it (wired, either
converter) or not before the end of the run (extracted, converter of 7.28),
and the window opens 600 ns after the step. The committed divider relocks in
598 ns at slow (fresh-clone sign-off run of 0728e1c, 90.9 ppm), so the row
is met at slow by 2 ns of relock time. The model relocks in 568 to 573 ns
in all five runs. The divider's first edge after the release moved from
1.35 ns to 1.05 ns with the wired view of the new divider, which changes the
phase error from which the relock starts.

Cause: the transistor loop relocks at slow in about 600 ns, at the opening
of the lock window, so any change of the divider's timing can move the
row's figure by tens of ppm. Not fixed: the divider of 7.25 to 7.28 is not
committed and is given by the sizes in those entries, the committed cells,
converter and TSPC cells are unchanged, and the cell rows stay open at slow. The next
attempt is a faster relock of the loop at slow, before the divider is
changed again. The lock window was moved instead (4.22 and 7.38).


7.30 The converter of 7.28 left 0.3 points of the duty cycle at tt
------------------------------------------------------------------

With the cells of 7.25 and the mod3 copy and converter of 7.27 and 7.28
(pair 2 um, inverter 1 of 4.5/3.5 um), the divider bench with both cells
extracted counted exactly at every corner, with fo2 duty cycles of 45.27 to
48.28% at tt, 46.92 to 48.73% at slow and 47.89 to 51.89% at fast, and mod3
margins of 141.8, 32.28 and 214.9 ps (divider bench, each corner, signoff
sim, extracted). 7.28 gave 46.9 to 49.2% at tt. At 4.8 GHz at tt cell 2's
own output crossed at 50.3 to 50.7% in every fo2 period while fo2 was high
for 45.2 to 47.2% (the bench's deck with fo2 saved, tt, extracted), so the
converter took 4 to 5 points. The finger counts of 7.28 are not recorded,
and the cause of the 1 to 2 points between the two results was not probed.

Inverter 1 is now 4.2/3.8 um. Moving 0.3 um from the PMOS to the NMOS
raised every corner by 1.2 to 1.5 points, as the 4 to 5 points per um of
7.28 predict. The divider bench then gives 46.47 to 49.07% at tt, 48.23 to
49.81% at slow and 49.12 to 53.13% at fast, exact counts and mod3 margins of
145.8, 37.21 and 218.9 ps (same benches). A converter whose edges rise and
fall alike would still remove the cause.

7.31 The extracted divider's fourth edge fell after the divider bench's run
---------------------------------------------------------------------------

With both cells extracted, the first fdiv edge after 3 ns came at 8.43 ns
at 4.8 GHz and ratio 20 at slow and at 8.85 ns at ratio 21, and the fourth
at 20.93 and 21.97 ns. A run of 4.25 division periods from 3 ns ends at
20.71 and 21.59 ns, so the bench would have reported both cases as stalled
(divider bench, slow, extracted, edges read from its tables). The CML cells
start from their balanced point, and the extracted ones leave it later. The
bench now runs for 5.25 periods, and at tt and fast the fourth edge comes at
least 1.1 ns before the end of the shorter run. The divider sweep's run now
ends 6 ns plus 4.25 division periods after time zero, which covers the
latest first edge known, 4.79 ns beyond one division period (7.25, 4.2 GHz,
ratio 21, slow). The new cells take at most 4.47 ns. The extracted sweep
then counts exactly in all 84 cases, 3.5 to 4.8 GHz at every corner
(doc/divider_sweep_extracted.rst).

7.32 The cells of 7.25 to 7.28 meet the cell rows on the extraction
-------------------------------------------------------------------

The sizes of 7.25, the mod3 copy of 7.27 and the converter of 7.28 with
inverter 1 at 4.2/3.8 um (7.30) are committed. Latch 4's AND pair of cell 1
also went to 0.7 times its width (11.2 and 5.6 um), as in the sizes of
0c0f53b. Both cells pass DRC and LVS on the two-tier floorplan with no
change to the layout script. Cell 1 divides to 5.2, 4.8 and 5.2 GHz at tt,
slow and fast (2.223, 2.304 and 2.107 mA) and cell 2 to 2.6, 2.4 and 2.5 GHz
(1.071, 1.114 and 1.022 mA), where 5.2 and 2.6 GHz are the tops of the
sweeps (signoff run of signoff/div23_cml.toml, extracted, with the cells
still driven from the typed-in tank swing of before 2.32). The PLL configuration now
simulates the extraction. The release bench at slow gives a latest first
edge of 1.434 ns, an earliest of 0.212 ns and no first-period error (release
bench, slow, signoff sim, extracted).

7.33 The tail currents ran above the kit's DC current density
-------------------------------------------------------------

The kit's technology LEF gives DCCURRENTDENSITY AVERAGE 2 for Metal2 to
Metal4 and 1 for Metal1, in mA per um of width, and 0.4 for each via layer.
The cells carried their 0.4 to 0.6 mA branches on 0.2 um wires and single
cuts, so latch 2 of cell 1 ran at 1.5 times the limit, and the 0.2 um Metal4
spine between the vss rails carried the whole 2.05 mA of cell 1, 5.1 times
its limit. The LEF format reads a cut layer's value in mA per um2, 14.4 uA
for a 0.19 um cut. The kit's process specification (section 2.15, JMAXVIA1
to JMAXVIA4) gives the same 0.4 in mA per via, and that reading is taken.

The layout script now takes each device's current from its tail's mirror
ratio to xdiode, bounds each track and spine by the pins on either side of
it, and sizes every wire for 2 mA per um and every via for 0.4 mA a cut.
Sources on a tail current are tied on Metal2 at every even stripe, the rails
carry the cell's whole current (1.03 um in cell 1), and the vss rails meet on
a 1.11 um Metal4 strap with six Via3 cuts in each rail. The worst ratio is
1.00 in both cells (make layout). Cell 1 still divides at 4.2 GHz and cell 2
at 2.2 GHz at slow with the former sizes, and at 4.8 and 2.4 GHz with the
sizes of 7.25 (cell1 and cell2 benches, slow, extracted).

7.34 The layout script failed on its own rounding
-------------------------------------------------

With the check of 7.33, make layout exited with an error while it printed a
worst ratio of 1.00, and the layout fault reported a failed build instead of
a caught fault. The current of latch 2 came out as 0.6000000000000001 mA,
just above the 0.6 mA of its 0.30 um wires. Tail currents are now rounded to
1 uA, and the GDS is unchanged.

7.35 Matching the pairs slowed cell 1 at slow on the former sizes
-----------------------------------------------------------------

In the layout of 7.24 q1_n ran 39% longer than q1_p, mo_p 30% longer than
mo_n and ck_p 13% longer than ck_n, and fo_n coupled 3.54 fF to q1 against
1.97 fF for fo_p (layout script and signoff extract, cell 1, sizes of 7.25).
With the former sizes every trial that matched them made cell 1 fail at
4.2 GHz at slow, where it had divided. The trials were lines run on to equal
length, mirrored track orders, both alone, and lines run on to 93% of their
partner. 4 um more of ck_n alone (0.3 fF) broke it, while the same on q4_p
did not (cell1 bench, slow, extracted). Cell 1 divided at 4.2 GHz and failed
at 4.4 GHz, so its margin there was below the 0.2 GHz step.

The sizes of 7.25 divide up to 4.8 GHz at slow, and the matching is kept on
them. The shorter line of each pair runs on past its last pin to 93% of the
longer, and q1 and fo stand mirrored about the middle of channel 3. The pairs
are within 8.6% in length and 8.2% in wiring, and fo_p and fo_n couple 2.29
and 2.47 fF to q1 (cell 1). q1 couples 2.52 and 2.24 fF to fo (12.3%), mo
couples 1.32 and 0.87 fF to q4 in channel 5 (51%) and 0.47 and 0.64 fF to
fo, and these stay open. Cell 1 divides at 4.8 GHz and cell 2 at 2.4 GHz at
slow as before (signoff sim, extracted).

7.36 The PCell's finger stripes carry the whole drain current (fixed, 7.40)
---------------------------------------------------------------------------

The PCell draws each stripe of Metal1 0.16 um wide, and the script's check
starts at the vias on the stripes. A two-finger device has one drain stripe,
which carries the whole tail current: 0.6 mA in latch 2 of cell 1, 3.75 times
the LEF's 1 mA per um and 1.67 times the 0.36 mA that the process
specification gives Metal1 of 0.16 to 0.36 um (IMAXM1), and 0.4 mA in the
other latches, 2.5 and 1.1 times. More fingers, or a Metal2 strap on each
stripe with a via every 0.41 um, would meet it at some cost in drain
capacitance. The latch outputs still carry 7.3 to 12.1 fF on the extraction,
against the compact latch row's aim of about 6 fF, which was not attempted.

7.37 No operating point with the extracted cells at slow and at fast
--------------------------------------------------------------------

With both cells extracted and the mod3 copy and converter of 7.27 and 7.30,
the ten-cycle transistor deck at slow found no operating point: dynamic and
true gmin stepping and source stepping failed, and the transient operating
point stopped with "timestep too small" at ref_in (loop bench, slow, signoff
sim, extracted). The same deck by hand converged with a 100 Mohm shunt on
every node and failed with the 1 Gohm shunt it had, with gmin and source
steps raised to 100 and with iteration limits of 1000. In a fresh-clone
sign-off run before the release deck had the shunt, the release bench at
fast then failed in the same way at ratio 21 and a release phase of 0,
where source stepping alone is used, while every other case converged (release bench, fast, extracted). The
same deck converged with the 100 Mohm shunt. Both decks now carry it, which
draws under 13 nA a node. The cause inside the CML latches, whose bistable
pairs leave the stepping with several solutions, was not traced.

7.38 The loop locks with the extracted cells at every corner
------------------------------------------------------------

With the cells of 7.32 and the layout of 7.33 to 7.35 extracted in every PLL
bench and lock judged from 900 to 1100 ns after the ratio step (4.22), the
loop locks at 1.5, 5.4 and 1.7 ppm at tt, slow and fast, relocks in 493,
562 and 443 ns after the step, and counts exactly in the ten-cycle run with
the right correction (loop bench, fresh-clone sign-off run of c0b4fe2). The
lock window of 7.29 opened at the end of the relock and, as 4.23 showed,
read numerical wander of the divider edges as well, so the 91 to 137 ppm of
7.29 did not show a loop that failed to lock. The gating saving on the
extraction is 33.6, 34.2 and 33.5% at tt, slow and fast (gating bench, same
run).

7.39 Metal2 straps over the whole finger stripes loaded the latch outputs
------------------------------------------------------------------------

The first repair of 7.36 ran a Metal2 strap over the whole length of every
finger stripe whose current passed the 0.16 mA of its Metal1, with a Via1
cut every 0.41 um, on drains and sources alike. Every wire and via then met
its limit, but the latch outputs of cell 1 carried 11.2 to 16.5 fF against
8.6 to 12.1 fF, and fo_p coupled 4.21 fF to l2_hold against 1.52 fF
(signoff extract, cell 1). Each drain strap ran 0.22 um beside the source
straps of its own device over the whole finger. The straps were not kept.

7.40 Straps from the tie end, as far as the Metal1 needs
--------------------------------------------------------

Each strap now starts at the end of the stripe where its own net leaves,
the drain tie at the top and the source tie at the bottom, and stops once
the stripe beyond its last cut gathers at most 0.9 of the Metal1 limit. A
drain stripe at 0.4 mA is then strapped over 64% of its finger and a source
stripe at 0.2 mA over 28%, so the two straps of a device do not run side by
side. In latch 2 of cell 1 (0.6 mA) they share 28% of the finger. Where the
other net's tie stops the cuts first, as on the 1.4 um fingers of xl3_and_b
in cell 1, the cuts are packed against that tie. Stripes at or under
0.16 mA keep their cuts at the tie end only, as before. The resistor heads
are counted as Metal1 bars fed by their contacts, each carrying the current
of the contacts beyond its outermost cut.

The layout script now counts the Metal1 of every finger stripe and resistor
head in its current check and prints the worst of them apart. The following
table gives the worst ratios (make layout).

======  ===================  ===========================================
cell    every wire and via   Metal1 of the devices
======  ===================  ===========================================
1       1.00                 0.98, drain stripe of xl3_and_b
2       1.00                 0.94, drain stripes of latch 2 at 0.15 mA
======  ===================  ===========================================

The straps add 0.6 to 0.8 fF to q1, mo and q4 of cell 1 and 2.4 to 2.5 fF
to fo, and 0.1 to 0.9 fF to mo and q4 of cell 2 (signoff extract). Cell 1 still
divides at 4.8 GHz at slow (cell1 bench, slow, signoff sim, extracted).

7.41 Pair lines of unequal span coupled unequally
-------------------------------------------------

In channel 3 fo_p started 6.4 um to the right of fo_n, so q1_p ran beside
fo_n over 30.4 um and q1_n beside fo_p over 24.6 um, and q1 coupled 2.52 and
2.24 fF to fo (cell 1, 10.9%). Where both lines of a pair run along a
channel for 2 um or more, each now runs over the span of the two. Risers
that only land on a track keep their stubs. q1 then couples 2.64 and
2.62 fF to fo and fo 2.73 and 2.54 fF to q1 in cell 1, and 2.48 and 2.48 fF
and 2.58 and 2.38 fF in cell 2 (signoff extract).

7.42 Orders of channel 5 for mo and q4
--------------------------------------

In channel 5 mo_p ran two tracks from both q4 lines and mo_n two tracks from
q4_p alone, so mo coupled 1.32 and 0.87 fF to q4 (cell 1, 34%). The orders
in the following table were tried with the common spans of 7.41, each
judged on the extraction of cell 1 (signoff extract).

==============================================  ===========  ===========  ===========
order of the pair lines, top to bottom          mo to q4     q4 to mo     mo to fo
==============================================  ===========  ===========  ===========
q4_n, fo_p, mo_p, q4_p, mo_n, fo_n (before)     1.58, 0.90   1.38, 1.10   0.50, 0.96
q4_n, fo_p, mo_p, mo_n, q4_p, fo_n              1.13, 0.91   0.92, 1.12   0.48, 0.67
mo_p, q4_n, q4_p, mo_n, fo on the lowest track  1.21, 0.94   0.97, 1.18   0.36, 0.63
q4_n, mo_p, mo_n, q4_p, fo on the lowest track  2.11, 1.87   1.89, 2.09   0.36, 0.52
==============================================  ===========  ===========  ===========

The second order put mo_p and mo_n two tracks apart with nothing between
them over their run, which raised their own coupling from 1.66 to 3.09 fF.
The fo risers on an upper track met the exit of mo_n at x 91 um on Metal2
(the script's wiring check, 3 faults). The last order met 10% for q4 alone
because mo and q4 run on neighbouring tracks, which added 0.5 to 1.3 fF to
each of their lines. The third order is kept, with mo and q4 mirrored about the middle of
the channel and fo below them. The remaining difference is not in the
tracks, whose parallel runs agree within 2%. It follows the AND latches,
whose set device is twice the width of its partner: xl4_sample_p joins mo_p
to q4_n and xl3_sample_p joins fo_p to mo_n, and those two couplings are the
larger ones (1.03 against 0.81 fF and 0.44 against 0.30 fF, cell 1).

7.43 The layout of 7.40 to 7.42 against the cell rows and the divider
---------------------------------------------------------------------

Both cells pass DRC, LVS and the layout fault, and the following table
gives fmax and the current with 4.0 GHz into the buffer (signoff run of
signoff/div23_cml.toml, each cell and corner, extracted).

======  ===========  =========  ===========  =========
corner  cell 1 fmax  cell 1 mA  cell 2 fmax  cell 2 mA
======  ===========  =========  ===========  =========
tt      5.2 GHz      2.228      2.6 GHz      1.072
slow    4.8 GHz      2.299      2.4 GHz      1.116
fast    5.2 GHz      2.113      2.4 GHz      1.023
======  ===========  =========  ===========  =========

Cell 2 lost one 0.2 GHz step at slow and at fast against 2.5 GHz before,
and both rows keep 0.15 GHz. With the straps of 7.40 alone cell 2 divides
at 2.5 GHz at fast, and with the straps and the common spans of channel 3
alone at 2.4 GHz (cell2 bench, fast, signoff sim, extracted), so the common
spans of q1 and fo took that step and the order of channel 5 did not. The
divider bench at slow counts exactly, with fo2 duty cycles of 47.8 to 50.3%
and a mod3 margin of 28.96 ps against 31.6 ps (divider bench, slow, signoff
sim, cells 1 and 2 extracted). The extracted divider sweep counts exactly in
all 84 cases, 3.5 to 4.8 GHz at every corner, with fo2 duty cycles of 46.0
to 53.1% (divider sweep, every corner, extracted, make
divider-sweep-extracted).
