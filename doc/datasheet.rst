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
pump with a 3-bit trim and a passive fourth-order filter. A SystemVerilog
controller, clocked at 100 MHz from the reference halved, finds one band for
each ratio by counting the divider's fo2 output in a transistor counter,
trims the pump from a table for each band and ratio, detects lock and relocks
from the stored band when the ratio changes. The end-of-cycle
latches of the CML cells are powered only while the divider's own mod
signals need them (Huang et al., *A 1.78–3.05 GHz fractional-N frequency
synthesizer with power reduced multi-modulus divider*, sections 3.3 and 3.4).

Every figure below names its bench and whether it comes from the schematic,
the model or an extracted layout. The two gated CML cells are drawn, checked
and extracted, their own rows are judged on the extraction (section 5.2), and
every PLL bench that drives the divider simulates that extraction. Every
other transistor figure is a schematic figure with junction areas and
estimated wire loads (2 fF an internal net, 10 fF a net between blocks).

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
     - pump current, 1.0 mA + 0.1 mA a step
   * - hold_in
     - in
     - controller's hold: PFD reset and preset of the filter to vmid, taken on
       a reference edge
   * - align_in
     - in
     - controller's align: cells 3 and 4 and the retime flop held in their
       start state, taken on the same reference edge
   * - count_enable, count_clear
     - in
     - counting window of the search counter and its asynchronous clear, which
       also clears the PFD's wide flag
   * - count10 to count0
     - out
     - fo2 edges counted in the last window, count10 a sticky overflow bit
   * - wide
     - out
     - set when up or dn stays high past about 1 ns, held until count_clear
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

The shortest bench of each block also runs once, outside CI, at four
crossings of the ranges that no corner holds (``make crossings``): slow
transistors at −40 °C (slow_cold: ss, 1.14 V, wcs), fast transistors at
125 °C with the low supply (fast_hot_low: ff, 1.14 V, bcs), and each
transistor corner with the other end of the passives (slow_passives_fast:
ss, 1.14 V, 125 °C, bcs; fast_passives_slow: ff, 1.26 V, −40 °C, wcs). The
benches are bias, vco, start, pfd, pump, search_counter and release, and
cell1 and cell2 on the extracted cells. The following table gives every row
that misses at a crossing, from one run on the circuits of commit 6be18d8
(schematic, cells 1 and 2 extracted). Every other row of those benches
holds at all four, the start bench counts exactly at each crossing at its
own temperature, and both cells divide to the top of their sweeps (5.2 and
2.6 GHz). Each miss stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Crossing
     - Figure
     - Limit
   * - pfd_wide_flag
     - pfd
     - slow_cold
     - 2 cases, flag threshold 1.40 ns
     - 0 cases
   * - pfd_wide_flag
     - pfd
     - fast_hot_low
     - 1 case, flag threshold 0.80 ns
     - 0 cases
   * - pump_mismatch
     - pump
     - fast_hot_low
     - 14.1%
     - at most 3%
   * - band_centring_high
     - vco
     - slow_cold
     - 60.13%
     - at most 60%
   * - kvco_spread
     - vco
     - every crossing
     - 34.0 to 40.3%
     - at most 15%
   * - counter_exact
     - search_counter
     - fast_hot_low, slow_passives_fast
     - no fo2 edge
     - 0
   * - release_first_late, release_first_early, release_first_period
     - release
     - fast_hot_low, slow_passives_fast
     - no divider edge
     - 1.5 ns, 0 ns, 0

The search counter and release benches feed the divider's CML pins from
fixed 50 uA sources, which do not follow the sheet resistance as the bias
does, so with bcs passives at 125 °C cells 1 and 2 stall in those benches
and neither block is exercised. The bias gives the CML pins 63.6 to
69.6 uA there, and the start bench with the real bias counts exactly at
both.

4. Results against the specification
=====================================

The following table holds every row of the specification at each corner
where it is judged. The figures come from the fresh-clone sign-off run of
commit cd1c971 (``bash .ci/run``). The cell rows and every PLL bench that
drives the divider simulate the extracted layout of the two gated cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
     - View
   * - range_low
     - at most 4.0 GHz
     - 3.734
     - 3.582
     - 3.903
     - vco
     - schematic
   * - range_high
     - at least 4.2 GHz
     - 4.447
     - 4.287
     - 4.617
     - vco
     - schematic
   * - band_overlap
     - at least 20%
     - 102.9
     - 81.8
     - 123.7
     - vco
     - schematic
   * - bandwidth_min (MHz)
     - at least 6
     - 7.00
     - 7.75
     - 8.48
     - model
     - model
   * - bandwidth_max (MHz)
     - at most 10
     - 7.89
     - 7.85
     - 8.76
     - model
     - model
   * - phase_margin (degrees)
     - at least 50
     - 55.5
     - 55.3
     - 54.3
     - model
     - model
   * - relock (ns)
     - at most 600
     - 470
     - 490
     - 380
     - model
     - model
   * - cold_start (us)
     - at most 8
     - 5.31
     - 6.12
     - 5.31
     - model
     - model
   * - jitter, jitter_stretch (ps)
     - at most 1.5 and 1.2 at slow
     -
     - not built
     -
     -
     - model estimate
   * - reference_spur (dBc)
     - at most -42 at slow
     -
     - -44.9
     -
     - spur
     - schematic
   * - reference_spur_mismatch (dBc)
     - at most -42, 8 samples
     - -47.3 (worst sample)
     -
     -
     - spur
     - schematic
   * - lock_typical (ppm)
     - at most 100 at tt
     - 3.0
     -
     -
     - loop, ratio-step run
     - schematic PFD, pump, filter, bias and release with the controller RTL, behavioural oscillator and divider
   * - lock_every_corner (ppm)
     - at most 100
     - 3.0
     - 5.6
     - 0.8
     - loop, ratio-step run
     - as above
   * - power (mW)
     - at most 30 at tt
     - 15.88
     -
     -
     - loop, ten-cycle run
     - schematic, cells extracted
   * - agreement_ratio_step (%)
     - at most 20
     - 5.0
     - 3.6
     - 2.2
     - loop, ratio-step run and model replay
     - schematic against model
   * - agreement_phase_step (%)
     - at most 20
     - 16.5
     - 19.8
     - 3.7
     - loop, phase-step run and model replay
     - schematic against model
   * - gating_saving (%, stretch)
     - at least 10 at ratio 20
     - 33.8
     - 34.1
     - 33.6
     - gating
     - extracted cells
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - logic
     - model
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - logic
     - RTL
   * - flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast
     - 0 violations, at least 0 ns
     -
     - not built
     -
     -
     - flow
   * - cell1_speed (GHz)
     - at least 4.5
     - 5.2 (top of sweep)
     - 4.8
     - 5.2 (top of sweep)
     - cell1
     - extracted
   * - cell2_speed (GHz)
     - at least 2.25
     - 2.6 (top of sweep)
     - 2.4
     - 2.6 (top of sweep)
     - cell2
     - extracted

The rows that the project adds for its own blocks are given in section 5 with
each block, and every row still open is listed in section 10.

5. Blocks
=========

5.1 Oscillator
--------------

The core is an NMOS cross-coupled pair on a 4.0 mA tail mirrored from the
flat 50 uA bias current, fed from vdd through 50 ohm of rppd at the coil's
centre tap, so the tank sits about 0.2 V below vdd. The 1.2 nH coil is a pi
model with Q = 10 at 4.1 GHz. The bank has four binary MIM-switch-MIM bits,
band code 0 is the highest frequency, and the off-state plates are biased from
0.7 of vdd. The varactors are sg13_lv_nmos devices with rfmode=1 in two
sections with offset gate bias, AC-coupled to the tank. The oscillator bench
gives the following figures (sign-off run of section 4, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - fmin_ghz
     - 3.734
     - 3.582
     - 3.903
   * - fmax_ghz
     - 4.447
     - 4.287
     - 4.617
   * - overlap_pct
     - 102.9
     - 81.8
     - 123.7
   * - centring_min_pct
     - 48.3
     - 47.2
     - 53.9
   * - centring_max_pct
     - 54.7
     - 55.0
     - 57.0
   * - kvco_spread_pct
     - 29.6
     - 32.7
     - 32.1
   * - Kvco at 0.6 V, band for 4.0 GHz (MHz/V)
     - 247
     - 240
     - 243
   * - vmax_device_v
     - 1.499
     - 1.416
     - 1.564
   * - swing_min_v, tank peak
     - 0.515
     - 0.377
     - 0.614
   * - buffer output, smallest peak (V)
     - 0.363
     - 0.334
     - 0.363
   * - control node (pF)
     - 0.273
     - 0.254
     - 0.276
   * - core current (mA)
     - 4.01
     - 3.77
     - 4.24
   * - buffer current (mA)
     - 1.94
     - 1.86
     - 2.04

Each band's frequency at vctrl 0.6 V lies at 47 to 57% of its span from 0.35
to 0.85 V, so a band stored at vmid can lock either side of it. Kvco still
falls 29 to 33% from its 0.6 V value by 0.75 V, against the 15% that the plan
asks (section 10). The largest voltage between two terminals of any core,
bank or buffer device is 1.56 V at fast, under the 1.6 V of the kit's lv model
cards. The drift bench keeps the band and vctrl found at one extreme of
supply and temperature and moves to the other, and leaves 0.17 V of margin to
the tuning window (drift bench at tt, schematic).

5.2 Divider
-----------

Cells 1 and 2 are CML 2/3 cells whose end-of-cycle latches take their tail
current only while lc = mod(i+2) or lp = mod(i+1) is high. Cell 1 takes its mi
from cell 2's latch 3 as a CML pair, and the clocks are coupled through
300 fF and 150 fF onto a 0.8 V common mode. The hold pairs of both cells
are 1.5 times their base width, which keeps each latch's regeneration gain
above 1 at slow, so the cells leave their balanced operating point on the
clock alone. cml2cmos runs at 400 uA and converts cell 2's output to fo2,
and cells 3 and 4 and the retime flop are TSPC. Cell 3 gives cell 2 its own
copy of mod3 (mq), so the return into cell 2's end-of-cycle window does not
carry the gating switches of both CML cells. The divider bench runs the
oscillator first at its smallest tank swing (band code 15, vctrl 0.35 V),
drives the divider through the transistor buffer from a source trimmed to
that swing, and counts the input cycles between fdiv edges at 3.5 and
4.8 GHz for both ratios over 5.25 division periods. mod3_margin_min_ps is the
lead of cell 2's mi_b over the clock edge that opens latch 3's window. The
following table gives its figures (sign-off run of section 4, cells 1 and 2
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - count_error
     - 0
     - 0
     - 0
   * - fo2_duty_min_pct
     - 48.5
     - 48.0
     - 49.4
   * - fo2_duty_max_pct
     - 50.1
     - 49.9
     - 51.5
   * - mod3_margin_min_ps
     - 172.9
     - 28.1
     - 265.7
   * - tank swing (V differential peak)
     - 0.516
     - 0.378
     - 0.615

The sweep from 3.5 to 4.8 GHz counts exactly for both ratios at every corner
with cells 1 and 2 extracted (doc/divider_sweep_extracted.rst, ``make
divider-sweep-extracted``, on the layout of section 5.2). On the schematic
with estimated wire loads (doc/divider_sweep.rst, ``make divider-sweep``) it
counts 20 at ratio 21 at 3.5 GHz at fast, an open item, and exactly in the
other 83 cases. No bench starts the divider with an initial condition.

The start bench joins the bias, the oscillator, the filter with its input
held and the divider as pll_core does, starts them from their operating
point with only the tank kicked, and counts the input cycles of each fdiv
period from 10 to 32 ns, at band 5 with vctrl 0.6 V and ratio 20 and at
band 0 with 0.85 V and ratio 21. Its row divider_start_cold holds it at ss,
1.14 V and −40 °C with wcs passives, the coldest case of the slow
transistors, where both ratios count exactly (sign-off run of section 4,
cells 1 and 2 extracted).

The gating bench runs the same divider at 4.0 GHz with ratio 20 and at
4.2 GHz with ratio 21, and again with lc and lp of cells 1 and 2 tied to vdd,
so that their end-of-cycle tails run all the time. It drives the buffer with
the tank swing of the corner's own oscillator at 4.2 GHz and gives the mean
supply current of the two cells over four fdiv periods after settling, in the
following table (sign-off run of section 4, cells 1 and 2 extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gated, ratio 20 (mA)
     - 2.589
     - 2.142
     - 3.028
   * - held on, ratio 20 (mA)
     - 3.911
     - 3.248
     - 4.561
   * - saving_pct, ratio 20
     - 33.8
     - 34.1
     - 33.6
   * - gated, ratio 21 (mA)
     - 2.591
     - 2.145
     - 3.030
   * - held on, ratio 21 (mA)
     - 3.907
     - 3.242
     - 4.557
   * - saving_21_pct, ratio 21
     - 33.7
     - 33.8
     - 33.5
   * - count_error
     - 0
     - 0
     - 0

The saving hardly changes from ratio 20 to 21, because the extra input cycle
of ratio 21 falls in the part of the division cycle where cell 1's tails run
alone, near the cells' mean current.

The two cells are drawn by layout/div23_cml.py from the kit's PCells. Each
stands in two tiers of rows mirrored about a vdd rail in the middle, latches
1 and 2 over latches 4 and 3, with a channel of Metal3 tracks between rows
and Metal4 spines in a lane beside each column and over the gates that join
the tiers. The sample and hold devices take their gate contact on the drain
side, so that each latch output meets all its pins in the channel beside its
row. The coupling and bias capacitors stand in two stacks mirrored about the
clock lines, each coupling capacitor next to its own clock channel. Every
wire and via is sized for the DC current of its branch, at 2 mA per um of
Metal2 to Metal4 and 1 mA per um of Metal1 (the kit's technology LEF) and
0.4 mA a via cut (the kit's process specification, section 2.15). A finger
stripe whose current is more than its 0.16 um of Metal1 carries has a Metal2
strap with Via1 cuts from its tie end, which stops where the rest of the
stripe carries at most 0.9 of its limit. The layout script prints the worst
ratio to that rule, 1.00 for the wires and vias and 0.98 and 0.94 for the
stripes of cells 1 and 2, and fails above 1. Where both lines of a
differential pair run along a channel, each runs over their common span, so
the shorter line of each pair is within 8% of the longer, all but the short
port stubs of mi in cell 1. q1 and fo stand mirrored about the middle of
channel 3, mo and q4 about the middle of channel 5, and a substrate tie
closes each row at both ends. Both cells pass DRC with no error and LVS with 76 devices
and 15 ports in cell 1 and 78 devices and 14 ports in cell 2, and the
extraction gives the wiring in the following table (signoff/div23_cml.toml,
sign-off run of section 4).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - div23_cml_cell1
     - 18942
     - 428.4
   * - div23_cml_cell2
     - 18904
     - 416.9

.. image:: div23_cml_cell1.png
   :width: 45%

.. image:: div23_cml_cell2.png
   :width: 45%

The cell benches first run the corner's own schematic oscillator at every
band that reaches 4.2 GHz, at the vctrl that gives 4.2 GHz, and drive the
cell through the oscillator buffer with the smallest of those tank swings,
cell 1 loaded by cell 2 and cell 2 by cml2cmos. They sweep the buffer input
from 4.0 GHz upward in 0.2 GHz steps to 5.2 GHz. fmax is the highest point
below which the cell divides exactly by 2 with p low and by 3 with p high,
and the current is the cell's own supply current at 4.0 GHz with p high. The
following table gives both on the extraction (sign-off run of section 4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - tank swing (V differential peak), band code
     - 0.683, 3
     - 0.646, 0
     - 0.718, 7
   * - cell 1 fmax (GHz)
     - 5.2 or more
     - 4.8
     - 5.2 or more
   * - cell 1 current (mA)
     - 2.62
     - 2.18
     - 3.05
   * - cell 2 fmax (GHz)
     - 2.6 or more
     - 2.4
     - 2.6 or more
   * - cell 2 current (mA)
     - 1.35
     - 1.13
     - 1.59

Each latch output still carries 9.4 to 14.9 fF in cell 1 and 7.6 to
11.1 fF in cell 2 on the extraction, and mo couples up to 22% more to one
line of q4 than to the other (section 10).

5.3 Release of hold and align
-----------------------------

release_tspc takes the controller's hold and align on one rising reference
edge. A start flop in the divider takes align again on a delayed fo2 edge,
and cells 3 and 4 wait in the state that follows an fdiv edge, so a release
anywhere between two fo2 edges gives the same count and a missed fo2 edge
costs one fo2 period. The PFD then pairs the first divider edge with the
reference edge after the release edge. The release bench sweeps the release
over eight phases of fo2 at both ratios, then halves the phase step four
times where the first edge jumps to the next fo2 edge, because the earliest
and the latest first edge lie on either side of that jump (cells 1 and 2
extracted). The deck carries the 100 Mohm shunt that its operating point
at fast needs (failure log, 7.37).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - divider_first_max_ns
     - 1.365
     - 1.445
     - 1.302
   * - divider_first_min_ns
     - 0.138
     - 0.226
     - 0.072
   * - first_period_error
     - 0
     - 0
     - 0

5.4 Search counter
------------------

The search counter is a ripple counter of static master-slave flops with an
asynchronous clear. Enable is resampled on the rising fo2 edge and gates the
first stage's clock through a latch that is transparent while fo2 is low, so
only whole fo2 periods count and nothing toggles while enable is low. count10 sets when the
10-bit count wraps and holds until clear. The bench counts the real fo2 of
the transistor divider at 4.0 and 4.8 GHz in a 20 ns window, a 1.2 GHz
bench clock across the wrap, and 56 windows on the bench clock whose enable
edges step by 15 ps over a whole period (sign-off run of section 4, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - count_error
     - 0
     - 0
     - 0
   * - overflow_ok
     - 1
     - 1
     - 1
   * - current while counting (uA)
     - 195
     - 182
     - 211
   * - current with enable low (uA)
     - 0.55
     - 0.53
     - 0.62

5.5 Phase detector and pump
---------------------------

The PFD uses two set flops with a latched reset and a wide-pulse detector: a
ramp on an rppd resistor and an NMOS gate capacitor sets a NOR latch when up
or dn stays high past about 1 ns, and count_clear resets it. Four inverters
in the reset loop hold the reset for 296 to 577 ps, so up, upb, dn and dnb
reach their rails at every corner before the reset ends. The pump steers 20
base units of 50 uA and 2, 4 and 8 units by trim. The cascode of each
segment is split into an out half and a dummy half, and the current is
steered by their gates, which swing between the cascode bias and the rail,
so the half that is on stays in saturation and its source node no longer
rides on out. The sources always conduct. A replica amplifier trims the
down current until a replica of one unit sits at c1, a second amplifier
integrates the replica error on 2.4 pF and steers a 60 uA balance pair
against the down reference, and a follower holds the dummy node at out. In hold a
unity-gain buffer drives out and c1 to vmid. The pump and PFD benches give
the following figures (sign-off run of section 4, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - icp_top_ma
     - 1.710
     - 1.672
     - 1.767
   * - trim_step_min_pct
     - 6.25
     - 6.25
     - 6.25
   * - mismatch_pct, out 0.15 to 1.0 V
     - 0.31
     - 1.22
     - 0.36
   * - out_cap_max_pf, C2 included
     - 0.955
     - 1.028
     - 0.886
   * - reset_delay_ps
     - 411
     - 577
     - 296
   * - swing_shortfall_max_v
     - 0
     - 0
     - 0
   * - wide_threshold_ns
     - 1.035
     - 1.142
     - 0.896
   * - wide_errors
     - 0
     - 0
     - 0
   * - spurious_pulses
     - 0
     - 0
     - 0
   * - charge slope against DC, trim 0
     - -7.2%
     - -0.5%
     - +24.5%
   * - charge slope against DC, trim 7
     - -15.7%
     - -13.8%
     - +7.1%
   * - charge departure at 20 to 200 ps, worst trim
     - 22.2%
     - 31.4%
     - 29.8%
   * - spur_dbc
     - not run
     - -44.9
     - not run

The trim codes give 1.01 to 1.72 mA at typical in steps of 6.2 to 10%, and
the pump table of up and down current against the pump output from 0 to vdd
for every code is written by the pump bench (icp_table.txt). The charge bench
holds c1 at 0.6 V with 30 nF and measures the charge per compare at trims 0
and 7 from -2 to +2 ns. Each pass of a curve is one run that steps the
divider through its errors in rising order: the first error gets 20
compares, past the ringing of the pump's bias after the start (failure log,
3.20), and each later one 10, of which the last four are averaged (4.21). Near the static
offset the charge follows a straight line within 5% up to 50 ps, but out
moves 0.15 to 0.3 V within a 200 ps compare and the half that is on leaves
saturation, so the charge bends 20 to 32% at 200 ps (failure log, 3.19). The
pump's bias rings for 15 to 20 compares after the first ones (3.20). The spur bench holds the PFD, pump and
filter at their own static offset with the trim that the table gives for the
band nearest 4.0 GHz and turns the 200 and 400 MHz components of vctrl into
narrowband FM sidebands with the Kvco that it measures at that corner. At
slow it gives 8.9 mV of 200 MHz ripple, 255 MHz/V and -44.9 dBc, and the 8
mismatch samples at tt give -46.7 to -50.0 dBc (spur bench, schematic).

5.6 Bias
--------

A 10 uA beta multiplier on rppd with start-up sets every current. The pump
and oscillator references are a temperature-weighted gate voltage forced
across an rppd resistor of R1's width, so Icp*R1 follows the sheet
resistance only weakly. The bias bench gives Icp*R1 0.175 V at typical,
+6.0% at slow and −5.2% at fast against the plan's ±5%. The buffer, both
CML cells and cml2cmos take the same flat current through a low-overdrive
PMOS diode, so that the swing of their rppd loads holds over temperature
and the CML pins, which sit near 0.9 V, keep their headroom. The beta
multiplier's own current falls to 32 uA at ss and −40 °C, where the CML
latches stand in their balanced state (failure log, 2.33). Cell 1 takes 0.9
of the buffer's current, because with more it slips a cycle at 4.8 GHz at
slow. The following table gives the output currents in uA (``signoff sim
signoff/coeur_lock.toml bias`` at each corner, schematic; the sign-off run
does not run this bench, because no row uses it).

.. list-table::
   :header-rows: 1

   * - Output
     - tt
     - slow
     - slow at −40 °C
     - fast
   * - iref_cp
     - 50.0
     - 47.4
     - 48.9
     - 53.0
   * - ibias_buf
     - 65.5
     - 60.8
     - 58.2
     - 72.5
   * - ibias_cml1
     - 58.8
     - 53.0
     - 51.7
     - 65.6
   * - ibias_cml2
     - 64.4
     - 57.1
     - 55.7
     - 72.2
   * - ibias_c2c
     - 65.5
     - 60.7
     - 58.2
     - 72.5

The model takes the measured pump current at each corner.

6. Controller
=============

The controller (rtl/coeur_lock_controller.sv) runs on clk100. A cold start
holds the loop for 32 cycles, searches the bank for ratio 20 and then 21 by
counting fo2 in windows of WINDOW cycles, MSB first, stores for each ratio
the nearer of the final code and its last-tested neighbour, loads the trim of
that band and ratio, releases hold and align together and waits for lock.
Lock is declared after two lock windows within one count of the target with
no wide flag, and lost after a window three counts off or two with the flag.
A search that misses by more than four counts, or a lock wait of four
windows, ends in cal_fail with hold on. After the search any difference
between CTRL's ratio and p0 loads the stored band and trim of the new ratio
and holds and aligns for 8 cycles. The registers are the following.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields
   * - 0x00
     - CTRL
     - rw
     - bit 0 enable, bit 1 ratio (0 for 20, 1 for 21), bit 2 restart (reads
       0), bit 3 preset
   * - 0x01
     - STATUS
     - ro
     - bits 3:0 state, bit 4 locked, bit 5 cal_fail
   * - 0x02
     - LOSTCOUNT
     - ro
     - losses of lock, saturating at 255
   * - 0x03, 0x04
     - BAND20, BAND21
     - rw
     - stored bands, bits 3:0
   * - 0x05
     - WINDOW
     - rw
     - search window in clk100 cycles, default 48, writes above 80 read 80
   * - 0x06
     - LOCKWIN
     - rw
     - lock window in clk100 cycles, default 24, clamped the same way
   * - 0x10 to 0x1F, 0x20 to 0x2F
     - TRIM20_0 to TRIM20_15, TRIM21_0 to TRIM21_15
     - rw
     - pump trim for each band, reset values from rtl/trim_table.svh

The state field reads 0 idle, 1 settle, 2 search at 20, 3 search at 21,
4 align, 5 lock wait, 6 locked and 7 fail. The trim reset values are
generated by model/trim_table.py from the fitted parameters at tt, slow and
fast. The Icarus reset test finds no unknown output after reset, and the
cocotb bench closes the controller around the model in 14 cases without a
failure, among them a cold start at each corner's fitted parameters (logic
bench, model).

7. Model
========

The edge-by-edge model (model/) integrates the fourth-order filter exactly
between edges. A compare of up to 200 ps puts on the pump output the charge
Q(dt) that the PFD, pump and filter deliver on transistors, measured in the
same run at the trim and lock voltage of each lock point with c1 held (11
errors from -200 to +200 ps, four of them 10 and 20 ps either side of the
static offset, each pass one run in rising order of the error, 20 compares
for its first error and 10 for each later one, the last four averaged;
failure log, 4.21). A longer compare takes Q at 200 ps and then
integrates the up and down currents measured against the pump output, so
the charge is continuous at the hand-over. A trim that was not measured
scales the curve by the ratio of the two codes' DC currents. The bandwidth
is the unity-gain frequency of the open-loop gain at each lock point after
trim, and the phase margin is read at that frequency. The open-loop gain
takes the slope S of Q at the static offset as the pump gain, the pump's
output capacitance measured at the corner on C2, the Tref/2 sampling delay
and the divider delay. The trim table (rtl/trim_table.svh) is generated from
S at every corner by model/trim_table.py, and a test holds the committed
table equal to what the generator makes from tests/cases. Relock is the
slower of 20 to 21 and 21 to 20 over eight release phases of fo2, and cold
start runs the controller's sequence against the loop. The model bench gives
the following figures (sign-off run of section 4, model fitted to the
schematic and to the divider with cells 1 and 2 extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bw_min_mhz
     - 7.79
     - 7.75
     - 8.03
   * - bw_max_mhz
     - 8.16
     - 7.88
     - 8.80
   * - pm_min_deg
     - 55.6
     - 55.2
     - 54.3
   * - relock_ns
     - 425
     - 485
     - 445
   * - cold_start_us
     - 5.31
     - 5.58
     - 5.58
   * - lock_offset_max_v
     - 0.111
     - 0.116
     - 0.083
   * - offset_search_fails
     - 0
     - 0
     - 0
   * - band and trim for ratio 20
     - 9, 3
     - 5, 3
     - 14, 2
   * - band and trim for ratio 21
     - 4, 0
     - 1, 4
     - 8, 2
   * - slope against DC, ratio 20 and 21
     - 0.97, 1.13
     - 0.89, 0.86
     - 1.19, 1.19
   * - static offset, ratio 20 and 21 (ps)
     - +3.7, +3.1
     - -4.5, -4.0
     - +6.6, +4.2
   * - C2 with the pump output (pF)
     - 0.946
     - 1.019
     - 0.876

A failed band search leaves lock_offset_max_v out, so that search_lock_offset
fails as not measured.

8. Loop runs
============

The whole transistor loop would take about 66 minutes of CPU a corner (a
20 ns slice took 99 s in bench loop-slice at typical with the blocks of commit
be93e10, schematic, and was not measured again with the counter and release
flops added), so the loop bench uses the
specification's two-run form. The preset codes of both runs come from the
model's band search in the same run.

1. Ten reference cycles on transistors alone, started in lock. The whole
   pll_core starts at the model's lock voltage and is released on the
   reference edge after 7.6 ns. A first short run finds the divider's first
   edge after the release, and the run proper moves every reference edge
   from there on by that amount, so the loop starts with its divider edges
   on the reference edges. After five compares the reference steps 0.5 ns
   late, and the change of vctrl's slope over the second to fourth period
   after the step against the three periods before it is read, less the
   same change in a second run without the step (correction_ok). The second
   run removes what is left of the release transient, which alone turned
   the slope up by 28.5 mV a period at fast (failure log, 4.24). count_clear falls and count_enable rises on a clk100
   edge for two clk100 cycles, as the locked controller does, and the
   counter's reading is compared with the fo2 edges inside its resampled
   window (counter_error). The run also gives the oscillator cycles in each
   divider period (count_error), the first divider edge less its own
   reference edge (divider_first_ns) and the supply power over the count
   window. Each period's count takes whichever sense of oscillator edge lies
   farther from every divider edge.
2. The settling runs. The PFD, pump, filter, bias, ref_div2 and
   release_tspc are transistors, and the oscillator and divider are
   behavioural, fitted by the model at the same corner. The controller RTL
   acts through d_cosim (Icarus). A register writer beside it loads the
   model's band and trim codes, a lock window of 12 cycles and CTRL with
   enable and preset, and the controller releases hold and align from vmid.
   Two runs go from the same fit. In the phase-step run the reference is
   0.5 ns late from 700 ns and the run ends at 1.4 us. In the ratio-step run
   CTRL's ratio changes to 21 at 700 ns, so the controller loads the stored
   band and trim of ratio 21, holds and aligns for 8 cycles and waits for
   lock again, and the run ends at 1.82 us. Both steps come after the
   acquisition from vmid has come within 100 ppm (acquisition_end_ns).
   Lock (freq_error_ppm) is the largest error from 900 to 1100 ns after the
   ratio step, a window fixed in time, and locked and cal_fail are read at
   the end of the ratio-step run. The same controls on the same reference
   edges are replayed on the model for the agreement rows, the phase-step
   replay from a model already in lock. The settling runs keep trtol at 1,
   because the analog default left up to 1.34 ps of numerical wander on the
   divider edges in lock at slow (failure log, 4.23).

The three runs go side by side, each on one thread, and the bench prints the
CPU time of each. In the settling runs the controller's windows are counted
by a behavioural copy of search_counter beside the controller, because the
transistor counter took more CPU time than the rest of the run (215 against
63 CPU-s for a 150 ns slice of the settling deck at typical, each run once
by hand outside the bench). The bench loop-counter (``make loop-counter``)
runs the same with the transistor counter, outside the sign-off run.

The loop bench gives the following figures (sign-off run of section 4, the
ten-cycle run on transistors with cells 1 and 2 extracted, the settling runs
with the behavioural oscillator and divider fitted by the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - count_error
     - 0
     - 0
     - 0
   * - divider_first_ns
     - 1.19
     - 1.36
     - 0.45
   * - correction_mv, ten-cycle run
     - -11.7
     - -12.3
     - -9.5
   * - counter_error, ten-cycle run
     - 0
     - 0
     - 0
   * - power_mw, ten-cycle run
     - 15.88
     - 13.44
     - 18.58
   * - acquisition_end_ns
     - 613
     - 477
     - 478
   * - phase_settle_ns
     - 243
     - 253
     - 268
   * - ratio_settle_ns
     - 503
     - 562
     - 453
   * - freq_error_ppm, 900 to 1100 ns after the ratio step
     - 3.0
     - 5.6
     - 0.8
   * - locked at the end
     - 1
     - 1
     - 1
   * - cal_fail at the end
     - 0
     - 0
     - 0
   * - model phase_settle_ns
     - 283
     - 303
     - 278
   * - model ratio_settle_ns
     - 477
     - 582
     - 443
   * - phase_step_error_pct
     - 16.5
     - 19.8
     - 3.7
   * - ratio_step_error_pct
     - 5.0
     - 3.6
     - 2.2
   * - CPU s of the phase-step, ratio-step and ten-cycle runs
     - 1015, 1286, 1023
     - 999, 1257, 950
     - 1006, 1262, 1094

At slow the model settles in 303 ns after the phase step against 253 ns on
transistors (19.8%), the closest of the three corners to the 20% row.
Replays of the settling run on the model, with the long-pulse current, the
curve's shape and its gain changed one at a time, are in the failure log,
5.6.

The bench loop-counter runs the settling run with the transistor search
counter. In its run at typical on commit 20f8ec9 (schematic, behavioural
oscillator and divider, the single settling run of before) locked rose at
623 ns, fell at the ratio change at 1.023 us and rose again at 1.563 us,
cal_fail stayed low, and the error in the final window was 13.2 ppm. Its
settling run took about 43 minutes.

9. Power
========

At typical the ten-cycle transistor run draws 15.88 mW from the 1.2 V supply
in lock with the search counter counting, against 30 mW (13.44 mW at slow
and 18.58 mW at fast, sign-off run of section 4). The buffer, the CML cells
and cml2cmos take the flat current of section 5.6, which is highest at fast,
where the bcs resistors are lowest. The deck carries a 100 Mohm shunt on
every node, which the operating point needs (failure log, 7.37). The redesigned pump draws 2.42 mA at slow against
1.69 mA before, because its bias legs for the cascode gates take 400 uA a
side (pump bench, slow, schematic). The controller is not in this run. Its
share is estimated in the plan at 0.5 mA (0.6 mW), which leaves the total
near 16.5 mW.

10. Open items
==============

Every open item stands in ``signoff/pending`` with its reason. In short:

- The jitter estimate and the controller's OpenROAD flow are not built.
- Each latch output carries 9.4 to 14.9 fF in cell 1 and 7.6 to 11.1 fF
  in cell 2 against about 6 fF for a compact latch row, which is not drawn,
  and mo couples 22% unequally to q4 and 42% unequally to fo (failure log,
  7.36 and 7.39 to 7.43).
- The committed parameters in tests/cases were fitted on the parameterised
  CML cell before the cells were drawn; the model and loop benches fit
  their own at each corner.
- CI took 88 minutes in the fresh-clone run of cd1c971 on an otherwise idle
  machine, against its 30-minute aim. Its stages are bound by CPU time, and
  the loop bench's settling and ten-cycle runs take most of it.
- The charge per compare bends 22 to 31% away from its slope at 200 ps, and
  its slope departs up to 15.7% below and 24.5% above the DC current at
  trims 0 and 7 (charge bench, sign-off run of section 4; failure log, 3.19,
  3.20 and 4.21).
- The divider sweep on the wired schematic counts 20 at ratio 21 at 3.5 GHz
  at fast (failure log, 2.33).
- At the crossings of section 3 the wide flag, the pump's matching and one
  band's centring miss their rows, and the search counter and release
  benches stall their divider (failure log, 1.9 and 3.22).
- Kvco falls 29 to 33% over 0.6 to 0.75 V against 15% (three attempts kept
  with the row).
- The divider draws 3.41 to 3.61 mA at typical against the plan's 2.3 mA.
