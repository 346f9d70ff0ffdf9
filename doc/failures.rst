.. ==============================================================================
.. failures.rst  design failures met, with cause and fix
.. ==============================================================================

=====================
coeur-lock failure log
=====================

Each entry gives a design failure that was met, its cause and its fix. The
figures in the entries come from the block benches and loop runs of the
schematic at typical, unless an entry names another corner, and were taken
while the fault was present.

1. Oscillator
=============

1.1 Varactors sized to the plan overloaded the control node
------------------------------------------------------------

Varactors sized for the planned 150 MHz band (L 0.25 um, 76 um a section)
loaded vctrl with 0.64 pF against the 0.3 pF limit. At the tank swing the
inversion charge seen from vctrl is spread over the cycle, so only about
100 MHz of band fits in 0.27 pF. The varactors were resized at L 0.5 um,
which gives the most tuning per control-node capacitance, and Kvco came down
to about 240 MHz/V at typical.

1.2 Varactor gates on the tank made the frequency follow vdd
-------------------------------------------------------------

With the gates at vdd through the coil's centre tap, the vctrl that the loop
needs moved 0.17 to 0.19 V between 1.14 V at -40 C and 1.26 V at 125 C, which
left 0.025 V of margin to the window. The gates were AC-coupled through
cap_cmim and biased from the flat reference current, so the frequency no
longer depends on vdd. The shift fell to 0.033 V and the margin rose to
0.185 V (drift bench, schematic, typical models).

1.3 The first varactor bias did not follow temperature
-------------------------------------------------------

One NMOS diode over 32 kohm of rppd gave a flat bias, because the resistor's
+170 ppm/K on the drop cancelled the diode's slope, and the varactor
threshold drift of about 25 MHz stayed. Two stacked diodes with 8.8 kohm
between the taps give the -0.6 mV/K that cancels it.

1.4 The buffer tail was short of current at slow
-------------------------------------------------

At ss, 125 C and 1.14 V the buffer's tail node sat at 0.165 V and gave
1.57 mA instead of 2.0 mA. The pair and the tail were resized to gm/ID 12 and
the input bias was raised to 0.9 V, which gives 1.87 mA at slow.

1.5 Bench faults that gave wrong figures without an error
----------------------------------------------------------

In an ngspice control block, ``<`` and ``>`` on ``let`` and ``if`` lines are
read as redirections, so comparisons gave wrong overlap and margin figures
with no message. They were replaced by ``lt`` and ``gt``. ``set temp`` had no
effect, because ``reset`` restores the deck's own temperature, so ``option
temp`` is now set after ``reset``. A start with ``uic`` left the varactor
coupling nodes settling for 30 ns, so the bench now solves the operating
point and starts the tank with a 32 mV initial condition.

2. Divider
==========

2.1 Prescaler collapse when the tails were switched
----------------------------------------------------

Switching the end-of-cycle tails at their source pulled the shared bias line
and collapsed the always-on prescaler latches. The switches were moved to the
tail drain, the bias line got 400 fF, and the end-of-cycle latches got their
own clock coupling capacitors.

2.2 TSPC outputs kicked to mid-rail
------------------------------------

The mod outputs of the TSPC cells float for half a period, and the drain
edges of the gating switches that they drive pulled mod3 to 0.35 V. Inverter
pairs now buffer the mod outputs.

2.3 Swallow input too weak at slow
-----------------------------------

A wider device in parallel with latch 1's input could not override a weak
swallow signal at slow and 3.5 GHz. It was replaced by a series device on the
set side.

2.4 Swallow enable raced the tail turn-off
-------------------------------------------

With the swallow enabled by lc, cell 2's prescaler glitched each time lc fell
and its tail turned off. The enable now comes from lp.

2.5 Cell 2 clock too weak
--------------------------

Clocked through coupling capacitors at about 0.1 V a side, cell 2 lost
regeneration at the gating edges and went metastable. Cell 1 now runs at
twice the unit current with its output latch at 1.5 times its other
latches, which is why the divider draws more than its budget.

2.6 mod2 return window
-----------------------

A half-cycle timing model showed that the CMOS copy of mod2 had to return
within 0.8 input periods, which the converter cannot meet. Cell 2 runs on the
inverted clock with its output inverted, and the TSPC cells take fo from
latch 1, which moves the window to 0.9 to 1.9 input periods.

2.7 Retime flop never captured
-------------------------------

The retime flop's reset device was driven by the inverted reset. Its gate now
takes rst.

2.8 Ratio 21 at 4.8 GHz counts 20 (open)
-----------------------------------------

Latch 3 of cell 1 samples fo1 in the same half period in which fo1 rises, and
each end-of-cycle latch takes about 100 ps, half a period at 4.8 GHz. A faster
CMOS copy of mod2, a late-falling lp, and more current in the end-of-cycle
latches were tried and failed. The next step is an end-of-cycle path that
gives each latch a full half period.

3. Phase detector, pump and bias
================================

3.1 Truncated up and dn pulses
-------------------------------

The first PFD drivers could not swing the 0.3 pF gates of the pump's steering
pair within the reset window, so up pulses stayed under 0.6 V and the filter
drifted with aligned edges. The drivers were sized to each gate load.

3.2 Reference copies 30% high
------------------------------

The pump's reference diode at L = 1 um sat in weak inversion, where the
drain-voltage difference between the diode and its copies raised the copies'
current by about 30%. A 4 um diode with copies in moderate inversion fixed
it, with the up copy 4% narrower.

3.3 Cascode shut-off in hold recovered slowly
----------------------------------------------

Switching the cascode gates off in hold left 3 to 4 pF to recharge from a
50 uA bias, about 40 ns after release. The shut-off was removed. In hold the
PFD reset keeps the pump current on the dummy node.

3.4 Replica loop ran away after hold
-------------------------------------

With 4 to 8 pF on the replica node, following out took a mismatch current of
C dV/dt, which the 27:1 scaling turned into up to 1 mA of main-pump mismatch
after release. A 1 pF replica capacitor and 1 uA amplifier tails fixed it.

3.5 Hold preset too slow
-------------------------

A 400 ohm switch into C1 and short mirrors left C1 at 0.586 V after 60 ns.
A wider C1 switch, 0.7 um mirrors and a 150 uA buffer tail settle it in
24 ns at typical and 39 ns at slow.

3.6 Bias amplifier out of headroom
-----------------------------------

With the flat pass device in weak inversion its gate sat at 0.7 V and pushed
the PMOS input pair into triode, which left an offset of 15 to 30 mV and 5.6%
drift of Icp*R1 over temperature. A strong-inversion pass device left about
8 mV of offset and 1% drift.

3.7 Bias start-up leak when cold
---------------------------------

At slow and -40 C the start-up sense node stayed at 0.39 V, so the kick
device stayed partly on. The sense device was widened and the pull-up
lengthened.

3.8 PFD flop left half-reset
-----------------------------

In the closed transistor loop a divider pulse whose falling edge landed
inside the reset left the dn flop half cleared, and it set itself again for a
whole reference period, which threw the loop out of lock. The flop cleared
its slave latch only through a weak keeper while the clock was low, and the
reset ended as soon as both outputs fell. The flop now resets master and
slave directly, and the reset is latched until both slave nodes read
cleared. The PFD bench sweeps the divider's lead with a pulsed divider
output and counts spurious pulses.

3.9 Drivers too slow for a short reset
---------------------------------------

With a plain 150 ps reset loop the lagging output became a runt of 0.72 V,
and the leading output was 55 to 65 ps longer than the lead plus the reset
delay. A faster NOR pull-up in the flop and a rebalanced first driver stage
fixed both.

3.10 Replica amplifier made the closed loop ring
-------------------------------------------------

With the transistor pump in the settling run the loop rang at about 16 MHz
and did not settle to 100 ppm, while the same run with an ideal pump settled
in 118 ns. The replica amplifier followed out, which carries the pulse kicks,
so it moved the down current within each cycle. It now follows c1, which
holds the lock voltage, and the settling run settles.

4. Loop runs
============

4.1 Whole transistor run too long for a corner
-----------------------------------------------

A 20 ns slice of the whole transistor loop took 99 s of CPU, about 24 ms a
time point at 5 ps steps, so the planned run would take over an hour a
corner. The loop bench uses the two-run form of the specification instead,
and the whole run is kept as a make target.

4.2 Oscillator fit without its load
------------------------------------

The first fit of the oscillator for the settling run used the oscillator
alone with ideal bias currents, and its lock voltage gave 3.93 GHz in the
transistor run. The fit now runs the oscillator with the bias block and the
transistor divider as its load.

4.3 fdiv toggled while align was high
--------------------------------------

In the ten-cycle transistor run fdiv toggled at the fo2 rate while align was
high, although align should hold it low. The retime flop parked mx low, which
left master high, and the slave's data stack then beat the small park device
on sx whenever the clock was high. A second park device now holds master low
during reset, and fdiv stays low. The first fdiv edge after release still
comes early, which stays open.
