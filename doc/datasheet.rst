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

4. Results against the specification
=====================================

The following table holds every row of the specification. The figures come
from the sign-off run ``signoff run signoff/coeur_lock.toml`` of commit
88b453e on a fresh clone, and the worst corner is given. No block is drawn,
so every transistor figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
     - Source
   * - range_low
     - at most 4.0 GHz
     - 3.903 GHz at fast
     - vco bench
     - schematic
   * - range_high
     - at least 4.2 GHz
     - 4.287 GHz at slow
     - vco bench
     - schematic
   * - band_overlap
     - at least 20%
     - 81.8% at slow
     - vco bench
     - schematic
   * - bandwidth_min
     - at least 6 MHz
     - 7.68 MHz at tt, 7.45 MHz at fast; not measured at slow
     - model bench
     - model
   * - bandwidth_max
     - at most 10 MHz
     - 7.87 MHz at tt, 8.16 MHz at fast; not measured at slow
     - model bench
     - model
   * - phase_margin
     - at least 50 degrees
     - 58.3 degrees at tt, 57.8 at fast; not measured at slow
     - model bench
     - model
   * - relock
     - at most 600 ns
     - 520 ns at tt, 445 ns at fast; not measured at slow
     - model bench
     - model
   * - cold_start
     - at most 8 us
     - 5.31 us at tt, 5.58 us at fast; not measured at slow
     - model bench
     - model
   * - jitter
     - at most 1.5 ps at slow
     - not built
     - not built
     - model estimate
   * - jitter_stretch
     - at most 1.2 ps at slow (stretch)
     - not measured
     - not built
     - model estimate
   * - reference_spur
     - at most -42 dBc at slow
     - not built
     - not built
     - schematic
   * - reference_spur_mismatch
     - at most -42 dBc, 8 samples
     - not built
     - not built
     - schematic
   * - lock_typical
     - at most 100 ppm at tt
     - 11.4 ppm at tt
     - loop bench, settling run
     - schematic PFD, pump, filter, bias and release, behavioural oscillator and divider
   * - lock_every_corner
     - at most 100 ppm
     - 11.4 ppm at tt, 10.7 ppm at fast; not measured at slow
     - loop bench, settling run
     - as above
   * - power
     - at most 30 mW at tt
     - 12.93 mW at tt
     - loop bench, ten-cycle run
     - schematic
   * - agreement_ratio_step
     - at most 20%
     - 16.8% at tt, 14.2% at fast; not measured at slow
     - loop bench, settling run and model replay
     - schematic against model
   * - agreement_phase_step
     - at most 20%
     - missed: 29.2% at tt, 61.4% at fast; not measured at slow
     - loop bench, settling run and model replay
     - schematic against model
   * - gating_saving
     - at least 10% (stretch)
     - not measured
     - not built on layout
     - extracted layout
   * - logic_bench
     - 0 failures
     - missed: 1 case (cold start at slow, no fitted slow parameters)
     - logic bench
     - model
   * - logic_reset
     - 0 unknown outputs
     - 0 at tt
     - logic bench
     - RTL
   * - flow_routing
     - 0 violations
     - not built
     - not built
     - flow
   * - flow_setup_slow
     - at least 0 ns
     - not built
     - not built
     - flow
   * - flow_hold_slow
     - at least 0 ns
     - not built
     - not built
     - flow
   * - flow_setup_fast
     - at least 0 ns
     - not built
     - not built
     - flow
   * - flow_hold_fast
     - at least 0 ns
     - not built
     - not built
     - flow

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
gives the following figures (sign-off run above, schematic).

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
300 fF and 150 fF onto a 0.8 V common mode. cml2cmos converts cell 2's
output to fo2, and cells 3 and 4 and the retime flop are TSPC. The divider
bench drives the divider from the transistor buffer at the smallest tank
swing and counts the input cycles between fdiv edges at 3.5 and 4.8 GHz for
both ratios (sign-off run above, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - count_error
     - 0
     - 99
     - 0
   * - fo2_duty_min_pct
     - 48.1
     - 0.0
     - 51.3
   * - fo2_duty_max_pct
     - 50.3
     - 100.0
     - 54.7
   * - gated cells, ratio 20 (mA)
     - 2.00
     - 2.06
     - 1.94
   * - same cells held on (mA)
     - 3.02
     - 3.11
     - 2.95
   * - saving_pct
     - 33.7
     - 33.8
     - 34.3

At ratio 20 the two gated cells draw nan mA against nan mA with
every tail held on, a saving of 33.7% at typical (divider bench,
schematic). The specification judges this saving on the extracted layout,
which is not drawn yet. The sweep from 3.5 to 4.8 GHz in 0.1 GHz steps counts
exactly at tt and fast. At slow the divider counts exactly only from 3.9 to
4.3 GHz (ratio 21 from 3.7 GHz), which holds both lock targets but not the
ends of the band search (doc/divider_sweep.rst, ``make divider-sweep``,
schematic).

5.3 Release of hold and align
-----------------------------

release_tspc takes the controller's hold and align on one rising reference
edge. A start flop in the divider takes align again on a delayed fo2 edge,
and cells 3 and 4 wait in the state that follows an fdiv edge, so a release
anywhere between two fo2 edges gives the same count and a missed fo2 edge
costs one fo2 period. The PFD then pairs the first divider edge with the
reference edge after the release edge. The release bench sweeps the release
over eight phases of fo2 at both ratios (sign-off run above, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - divider_first_max_ns
     - 1.267
     - 1.347
     - 1.137
   * - divider_first_min_ns
     - 0.154
     - 0.248
     - 0.022
   * - first_period_error
     - 0
     - 0
     - 0

5.4 Search counter
------------------

The search counter is a ripple counter of static master-slave flops with an
asynchronous clear. Enable is resampled on the rising fo2 edge and selects the
first stage's data, so only whole fo2 periods count. count10 sets when the
10-bit count wraps and holds until clear. The bench counts the real fo2 of
the transistor divider at 4.0 and 4.8 GHz in a 20 ns window, and a 1.2 GHz
bench clock across the wrap (sign-off run above, schematic).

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
     - 218
     - 131
     - 236
   * - current with enable low (uA)
     - 93
     - 87
     - 101

5.5 Phase detector and pump
---------------------------

The PFD uses two set flops with a latched reset and a wide-pulse detector: a
ramp on an rppd resistor and an NMOS gate capacitor sets a NOR latch when up
or dn stays high past about 1 ns, and count_clear resets it. The pump steers
20 base units of 50 uA and 2, 4 and 8 units by trim, each segment with its own
cascode and switches, into out or a dummy node that a replica amplifier holds
at c1. In hold a unity-gain buffer drives out and c1 to vmid. The pump and PFD
benches give the following figures (sign-off run above, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - icp_top_ma
     - 1.704
     - 1.666
     - 1.760
   * - trim_step_min_pct
     - 6.25
     - 6.25
     - 6.25
   * - mismatch_pct, out 0.15 to 1.0 V
     - 2.20
     - 10.80
     - 0.32
   * - reset_delay_ps
     - 152
     - 204
     - 106
   * - wide_threshold_ns
     - 1.043
     - 1.155
     - 0.911
   * - wide_errors
     - 0
     - 0
     - 0
   * - spurious_pulses
     - 0
     - 0
     - 0

The trim codes give 1.01 to 1.71 mA at typical in steps of 6.2 to 10%, and
the pump table of up and down current against the pump output from 0 to vdd
for every code is written by the pump bench (icp_table.txt).

5.6 Bias
--------

A 10 uA beta multiplier on rppd with start-up sets every current. The pump
and oscillator references are a temperature-weighted gate voltage forced
across an rppd resistor of R1's width, so Icp*R1 follows the sheet
resistance only weakly. The bias bench gives Icp*R1 0.175 V at typical,
+6.0% at slow and −5.2% at fast against the plan's ±5% (``signoff sim
signoff/coeur_lock.toml bias`` at each corner, schematic; the sign-off run
does not run this bench, because no row uses it). The model takes the measured pump current at each corner.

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
generated by model/trim_table.py from the fitted parameters at tt and fast.
The Icarus reset test finds no unknown output after reset, and the cocotb
bench closes the controller around the model in 14 cases
(logic bench, model). The cold start at slow stays open, because the model's
fit stops at slow.

7. Model
========

The edge-by-edge model (model/) integrates the fourth-order filter exactly
between edges and applies the pump current measured against the pump output
at each PFD event, with the measured reset and divider delays and the band
curves with their local Kvco. Its parameters come from block runs that the
model bench makes in the same run at each corner. Bandwidth and phase margin
are taken from the open-loop gain at each lock point after trim with the
Tref/2 sampling delay and the divider delay. Relock is the slower of 20 to 21
and 21 to 20 over eight release phases of fo2, and cold start runs the
controller's sequence against the loop. The model bench gives the following
figures (sign-off run above, model fitted to the schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - bw_min_mhz
     - 7.68
     - not measured
     - 7.45
   * - bw_max_mhz
     - 7.87
     - not measured
     - 8.16
   * - pm_min_deg
     - 58.3
     - not measured
     - 57.8
   * - relock_ns
     - 520
     - not measured
     - 445
   * - cold_start_us
     - 5.31
     - not measured
     - 5.58
   * - lock_offset_max_v
     - 0.111
     - not measured
     - 0.083
   * - band stored for ratio 20
     - 9
     - not measured
     - 14
   * - trim code for ratio 20
     - 2
     - not measured
     - 3

8. Loop runs
============

The whole transistor loop would take about 66 minutes of CPU a corner (a
20 ns slice took 99 s in bench loop-slice at typical with the blocks of commit
be93e10, schematic, and was not measured again with the counter and release
flops added), so the loop bench uses the
specification's two-run form. The preset codes of both runs come from the
model's band search in the same run.

1. Ten reference cycles on transistors alone. The whole pll_core starts at
   the model's lock voltage and is released on the reference edge after
   7.6 ns, and the reference is 0.5 ns late from 42.5 ns. The run gives the
   oscillator cycles in each divider period (count_error), the first divider
   edge less its own reference edge (divider_first_ns), the change of
   vctrl's slope after the late reference (correction_ok) and the supply
   power over the last four cycles.
2. The settling run. The PFD, pump, filter, bias, ref_div2 and release_tspc
   are transistors, and the oscillator and divider are behavioural, fitted by
   the model at the same corner. The controller's preset start and its relock
   after a ratio change are driven by deck sources through 1 kohm: release at
   20 ns from vmid, the reference 0.5 ns late from 600 ns, and at 900 ns the
   stored band and trim of ratio 21 with 80 ns of hold and align. The run ends
   at 1.6 us, and the same controls on the same reference edges are replayed
   on the model for the agreement rows.

The loop bench gives the following figures (sign-off run above; the ten-cycle
run and the settling run are schematic with the behavioural oscillator and
divider of the settling run fitted by the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - count_error
     - 0
     - not measured
     - 0
   * - divider_first_ns
     - 1.23
     - not measured
     - 1.12
   * - correction_mv
     - -20.6
     - not measured
     - -76.3
   * - power_mw
     - 12.93
     - not measured
     - 14.64
   * - phase_settle_ns
     - 223
     - not measured
     - 163
   * - ratio_settle_ns
     - 388
     - not measured
     - 353
   * - freq_error_ppm
     - 11.4
     - not measured
     - 10.7
   * - model phase_settle_ns
     - 288
     - not measured
     - 263
   * - model ratio_settle_ns
     - 453
     - not measured
     - 403
   * - phase_step_error_pct
     - 29.2
     - not measured
     - 61.4
   * - ratio_step_error_pct
     - 16.8
     - not measured
     - 14.2

The settling run with the controller RTL acting through d_cosim is the bench
``loop-controller`` (``make loop-controller``). Its first runs took about
31 CPU-minutes at typical and lost lock to small pulses that the reference
edge couples onto the released align, so it is kept outside the sign-off run
and stands open in section 10.

9. Power
========

At typical the ten-cycle transistor run draws 12.93 mW from the 1.2 V supply
in lock, against 30 mW. The controller is not in this run. Its share is
estimated in the plan at 0.5 mA (0.6 mW), which leaves the total near
13.5 mW.

10. Open items
==============

Every open item stands in ``signoff/pending`` with its reason. In short:

- The jitter estimate, the reference spur bench, the controller's OpenROAD
  flow and the drawn gated cells are not built.
- At slow the model's fit gets no fo2 from the divider driven by the
  oscillator's own buffer, so the model rows, the loop rows, the cocotb cold
  start at slow and the search fault's judgement stay open there. The divider
  counts exactly at slow only from 3.9 to 4.3 GHz.
- Kvco falls 29 to 33% over 0.6 to 0.75 V against 15% (three attempts kept
  with the row).
- The pump's up and down currents differ by 10.8% near 1.0 V at slow.
- The trim-weight fault does not push bw_max_mhz past 10 MHz with the trim
  codes that the table stores.
- The controller in the settling run through d_cosim is not in the sign-off
  run.
