.. ==============================================================================
.. datasheet.rst  coeur-lock datasheet
.. ==============================================================================

=====================
coeur-lock datasheet
=====================

1. Description
==============

coeur-lock is an integer-N charge-pump PLL that multiplies a 200 MHz
reference by 20 or 21 to give 4.0 or 4.2 GHz in IHP SG13G2. An NMOS
cross-coupled LC oscillator with a 4-bit MIM bank and AC-coupled MOS
varactors drives a CML buffer. A divider of two gated CML 2/3 cells and two
TSPC 2/3 cells closes the loop through a tristate PFD, a cascode steering
pump with a 3-bit trim and a passive fourth-order filter. The end-of-cycle
latches of the CML cells are powered only while the divider's own mod
signals need them (Huang et al., *A 1.78–3.05 GHz fractional-N frequency
synthesizer with power reduced multi-modulus divider*, sections 3.3 and 3.4).

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. No block is drawn yet, so every
transistor figure is a schematic figure with junction areas and estimated
wire loads (2 fF an internal net, 10 fF a net between blocks).

2. Pins
=======

The pll_core level has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V ±5%
   * - ref_in
     - in
     - 200 MHz reference, CMOS levels
   * - out_p, out_n
     - out
     - oscillator output from the CML buffer
   * - band3 to band0
     - in
     - capacitor bank code, 0 is the highest frequency
   * - p3 to p0
     - in
     - divide ratio, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0
   * - trim2 to trim0
     - in
     - pump current, 0.65 mA + 0.1 mA a step
   * - hold
     - in
     - PFD reset and preset of the filter to vmid
   * - align
     - in
     - holds cells 3 and 4 and the retime flop in their start state
   * - fdiv
     - out
     - divider output, one pulse a reference period
   * - clk100
     - out
     - reference halved, controller clock

3. Operating conditions
=======================

Every bench runs at the three corners of the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - tt
     - typical
     - 1.20 V
     - 25 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 °C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - −40 °C
     - bcs

4. Results against the specification
=====================================

The following table holds each row of the specification that has a bench
today. The figures come from the sign-off run ``signoff run
signoff/coeur_lock.toml`` of commit be93e10 on a fresh clone, and the worst
corner is given. Rows without a bench yet are listed in section 8.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
     - Source
   * - range_low
     - at most 4.0 GHz
     - 3.897 GHz at fast
     - vco bench
     - schematic
   * - range_high
     - at least 4.2 GHz
     - 4.290 GHz at slow
     - vco bench
     - schematic
   * - band_overlap
     - at least 20%
     - 99.0% at slow
     - vco bench
     - schematic
   * - lock_typical
     - at most 100 ppm
     - 9.6 ppm at tt, settled 213 ns after the step
     - loop bench, settling run
     - schematic pump, PFD, filter and bias, behavioural oscillator and divider
   * - lock_every_corner
     - at most 100 ppm
     - missed: 7600 ppm at fast, no divider output at slow
     - loop bench, settling run
     - as above
   * - power
     - at most 30 mW
     - 12.99 mW at tt
     - loop bench, ten-cycle transistor run
     - schematic
   * - tuning_drift (own)
     - at least 0 V
     - 0.185 V at tt
     - drift bench
     - schematic
   * - pfd_clean_reset (own)
     - 0 pulses
     - 0 at every corner
     - pfd bench
     - schematic
   * - divider_count (own)
     - 0
     - missed: 1 at tt and fast, 99 at slow
     - divider bench
     - schematic
   * - loop_count (own)
     - 0
     - 0 at tt and fast, no run at slow
     - loop bench, ten-cycle transistor run
     - schematic
   * - loop_correction (own)
     - 1
     - 1 at tt and fast, no run at slow
     - loop bench, ten-cycle transistor run
     - schematic

5. Blocks
=========

5.1 Oscillator
--------------

The core is an NMOS cross-coupled pair of 60 um / 0.13 um on a 4.0 mA tail
mirrored from the flat 50 uA bias current. The 1.2 nH coil is a pi model with
Q = 10 at 4.1 GHz. The bank has four binary MIM-switch-MIM bits and band code
0 is the highest frequency. The varactors are sg13_lv_nmos devices with
rfmode=1 at L = 0.5 um in two sections. Their gates are AC-coupled to the tank
and biased from the flat current through two stacked NMOS diodes, so the
tuning curve follows neither vdd nor temperature. The control node carries
0.27 pF, so the filter's own C3 is 0.13 pF. The oscillator bench gives the
following figures (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - fmin_ghz
     - 3.725
     - 3.572
     - 3.897
   * - fmax_ghz
     - 4.452
     - 4.290
     - 4.624
   * - overlap_pct
     - 119.7
     - 99.0
     - 130.2
   * - swing_min_v, tank peak
     - 0.541
     - 0.408
     - 0.644
   * - swing_max_v, tank peak
     - 0.887
     - 0.784
     - 0.980
   * - buffer output, smallest peak (V)
     - 0.371
     - 0.349
     - 0.373
   * - kvco_mhz_per_v at 4.0 GHz
     - 239.5
     - 256.1
     - 197.3
   * - control node (pF)
     - 0.269
     - 0.261
     - 0.270
   * - core and buffer current (mA)
     - 4.27, 1.94
     - 4.07, 1.87
     - 4.49, 2.04

Kvco is 197 to 256 MHz/V at 4.0 GHz (table above), below the plan's 300 MHz/V, because the
control node must stay under 0.3 pF at this swing. The trim code makes up the
loop gain (section 6). The curve is steeper below vctrl 0.6 V (about
270 MHz/V) than above it (about 150 MHz/V). The tuning curves at typical are
shown in ``tuning_curves.png`` (vco bench at tt, schematic).

The drift bench keeps the band and vctrl found at 1.14 V and −40 °C and moves
to 1.26 V and 125 °C, and the reverse. vctrl then moves by at most 0.033 V,
and the smallest margin to the 0.35 to 0.85 V window is 0.185 V (drift
bench at tt, schematic).

5.2 Divider
-----------

Cells 1 and 2 are CML 2/3 cells whose end-of-cycle latches take their tail
current only while lc = mod(i+2) and lp = mod(i+1) are high. Cell 1 runs at
twice the unit current and cell 2 at half. cml2cmos converts cell 2's output,
and cells 3 and 4 and the retime flop are TSPC. The divider bench counts the
input cycles between fdiv edges at 3.5 and 4.8 GHz for both ratios
(schematic, divider bench run in the sign-off run above).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - count20_f35, count21_f35
     - 20, 21
     - 20, 20
     - 20, 21
   * - count20_f48, count21_f48
     - 20, 20
     - none, none
     - 20, 20
   * - count_error
     - 1
     - 99
     - 1
   * - gated cells, ratio 20 (mA)
     - 1.98
     - 1.85
     - 2.04
   * - same cells held on (mA)
     - 3.02
     - 2.82
     - 3.14
   * - saving_pct
     - 34.5
     - 34.3
     - 35.1

At ratio 20 the two gated cells draw 1.98 mA against 3.02 mA with every tail
held on, a saving of 34.5% at typical (divider bench, schematic). The
specification judges this saving on the extracted layout, which is not drawn
yet. Ratio 21 counts 20 at 4.8 GHz, and at slow the divider stops at 4.8 GHz.
Both are open (section 8).

5.3 Phase detector and pump
---------------------------

The PFD uses two set flops whose master and slave are reset directly, with a
reset that is latched until both flops read cleared, so a divider pulse that
ends inside the reset cannot leave a flop half set. The pump steers 50 uA
units, 13 always on and 2, 4 and 8 by trim, through cascodes into out or a
dummy node held at out. A replica of one unit, trimmed by an amplifier to the
c1 voltage, sets the down current. In hold a unity-gain buffer drives out and
c1 to vmid. The pump bench gives the following figures at typical
(``signoff sim signoff/coeur_lock.toml pump --corner tt``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Icp, trim codes 0 to 7
     - 0.659, 0.760, 0.861, 0.961, 1.062, 1.162, 1.262, 1.362 mA
   * - up against down, out 0.15 to 1.0 V
     - 4.7% at worst (0.15 V), 2.4% from 0.2 to 1.0 V
   * - reset delay
     - 151 ps
   * - hold preset to vmid within 10 mV
     - 23.5 ns
   * - pump supply current, running and in hold
     - 1.29 mA, 2.44 mA
   * - PFD and ref_div2 supply current
     - 0.58 mA
   * - clk100 duty
     - 49.2%

The PFD bench sweeps the divider's lead from −2 to 2 ns with divider pulses
of 0.6, 1.0 and 1.5 ns and counts output pulses that are not one a period of
the expected width. It finds none at any corner (row pfd_clean_reset).

5.4 Bias
--------

A 10 uA beta multiplier on rppd with start-up sets every current. The pump
and oscillator references are a temperature-weighted gate voltage forced
across an rppd resistor of R1's width, so Icp*R1 does not follow the sheet
resistance. The bias bench gives 50.0 uA on iref_cp and ibias_vco, 50.4 to
50.5 uA on the other outputs, vmid 0.600 V and 382 uA from the supply at
typical, and Icp*R1 moves +6.0% at slow and −5.2% at fast against the plan's
±5% (bias bench, schematic).

6. Loop
=======

The filter is R1 3.5 kohm, C1 30 pF, C2 0.6 pF, R3 2.2 kohm and C3 0.4 pF
with the varactor node. With the measured Kvco of 235 MHz/V at typical (oscillator fit of the loop
bench, schematic) the trim code is 6 (1.26 mA), which gives 7.8 MHz and
60 degrees on the linear loop with the Tref/2 sampling delay (a hand
calculation of the open-loop gain, model). The preset codes of the loop bench are
the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band code
     - Trim code
   * - tt
     - 9
     - 6
   * - slow
     - 5
     - 5
   * - fast
     - 14
     - 7

6.1 Loop runs
-------------

A 20 ns slice of the whole transistor loop took 99 s of CPU at typical,
about 24 ms a time point at 5 ps steps (bench loop-slice, schematic). The
planned run of 800 ns would then take about 66 minutes a corner, over the
30 minutes that the specification allows, so the loop bench uses the
specification's two-run form. The slice was run at typical only, so the
projections for slow and fast are not measured. Both runs start with hold and
align high and with the codes above.

1. The settling run. The PFD, pump, filter, bias and ref_div2 are
   transistors, and the oscillator and divider are behavioural, fitted at the
   same corner. The fit runs the oscillator at the preset band with the bias
   block and the transistor divider as its load at five vctrl points and
   takes a cubic. The divider's first edge after align is taken from run 2.
   hold and align fall just after the reference edge at 20 ns, the reference
   is 0.5 ns late from 250 ns, and the run ends at 800 ns. freq_error_ppm is
   the largest error of the frequency counted over four divider periods in
   the last 100 ns, and settle_ns is the time from the step to the last count
   outside 100 ppm.
2. Ten reference cycles on transistors alone. The whole pll_core starts with
   vctrl at the fitted lock voltage and is released just after the reference
   edge at 7.5 ns. The reference is 0.5 ns late from 22.5 ns. The run gives
   the oscillator cycles in each divider period after the first
   (count_error), whether vctrl falls and the divider's lead shrinks
   (correction_ok), and the supply power over the last four cycles
   (power_mw). It covers about 62 ns and takes about 5 minutes of CPU.

At typical the settling run settles 213 ns after the step and ends 9.6 ppm
from 4.0 GHz, and the ten-cycle run counts 20 in every period after the first
and lowers vctrl by 62 mV after the late reference (loop bench in the sign-off
run above). The first period after align counts 16, because the retime flop
passes one early edge when align falls. At fast the settling run does not
settle and ends 7600 ppm off, and at slow the transistor divider gives no
output, so the bench stops there.

The plan's filter values were first checked on an all-behavioural loop
(bench settling, ideal pump, Kvco 300 MHz/V, Icp 1.0 mA). It settles 343 ns
after the 0.5 ns step and ends 4.3 ppm from 4.0 GHz
(``signoff sim signoff/coeur_lock.toml settling --corner tt``, model).

The whole transistor run stays available as ``make loop-whole`` (about an
hour of CPU a corner). It was not run to its end for this datasheet.

``lock_transient.png`` shows vctrl and the counted frequency error of the
settling run at typical.

7. Power
========

At typical the ten-cycle transistor run draws 12.99 mW from the 1.2 V
supply in lock, against 30 mW. The controller is not built yet and is not in
this figure. The block currents at typical are 4.3 mA for the oscillator
core and 1.9 mA for the buffer (oscillator bench), about 3.0 mA for the
divider (divider bench), 1.3 mA for the pump and 0.58 mA for the PFD and
ref_div2 (pump bench) and 0.38 mA for the bias (bias bench), all schematic.

8. Open items
=============

Every item below stands in ``signoff/pending`` with its reason.

- The model bench (bandwidth, phase margin, relock, cold start and jitter),
  the spur bench, the controller with its cocotb bench, reset test and
  OpenROAD flow, the drawn gated cell and the planted faults are not built.
- Lock at every corner is missed. At slow the divider stops at 4 GHz, and at
  fast the settling run does not settle.
- The divider counts 20 for ratio 21 at 4.8 GHz, and stops at 4.8 GHz at
  slow. It draws about 3.0 mA against the plan's 2.3 mA.
- The first fdiv edge after align comes early, so the divider does not yet
  start one divider delay after the reference.
- The pump's up and down currents differ by 4.7% at 0.15 V at typical and by
  14% near 1.0 V at slow, against the plan's 3%.
- The agreement rows wait for the model. The reference phase step is applied
  after release and settling in both loop runs, so align cannot remove it.
