.. ==============================================================================
.. design_review.rst  review findings of the plan and their coverage
.. ==============================================================================

=====================
coeur-lock review log
=====================

1. Plan review
==============

The plan was reviewed against the specification before any circuit was drawn.
Each finding below was shown with a failing case and fixed in the plan. The
last column names the run that covers the finding today, or says which step
will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 1 pF C3 behind 1 kohm loaded the 0.9 pF C2 and pulled the second pole
       from 43 to about 20 MHz, giving 48.5 degrees at typical and 44 degrees
       at +30% gain.
     - blocks phase margin
     - Fourth-order filter with R1 3.5 kohm, C1 30 pF, C2 0.6 pF, R3 2.2 kohm
       and C3 0.4 pF including a varactor node under 0.3 pF, Icp 1.0 mA.
     - Behavioural settling run (bench settling) and the loop bench's
       settling run at typical. The bandwidth and phase margin rows wait for
       the model bench.
   * - DR-2
     - Deciding on "count above target" stored a band up to one step plus one
       count fast, which needed vctrl below the 0.35 V window edge at slow.
     - blocks lock at slow and relock
     - Decide at count at least the target and store the nearer of the final
       code and its last-tested neighbour.
     - Not covered yet. The controller and its cocotb band-edge cases come
       with the controller.
   * - DR-3
     - A trim table indexed by the band found at typical assumed the wrong
       Kvco at slow and fast, and the beta-multiplier share of Icp*R1 moved
       with rppd, so fc reached 5.6 to 10.5 MHz.
     - blocks bandwidth rows
     - One trim entry for each band at each ratio, and the pump reference made
       a temperature-flat voltage over rppd matched to R1.
     - Bias bench figure icp_r1_v at each corner (schematic), +6.0% at slow
       and -5.2% at fast, just outside the 5% share. The loop bench takes one trim code a
       corner from the measured Kvco. Bandwidth rows wait for the model
       bench.
   * - DR-4
     - From reset the only path into lock was a cold start that presets vctrl
       to vmid, so the transistor run could not start from preset codes.
     - blocks the loop bench
     - Preset bit in CTRL starts from the stored bands and trim table.
     - The loop bench drives the preset codes directly until the controller
       exists.
   * - DR-5
     - The whole transistor run was estimated at 33 to 54 minutes a corner
       without a measurement.
     - blocks lock at every corner
     - Shorter run, CPU time measured on a 20 ns slice first, two-run form
       where a corner would pass 25 minutes.
     - Bench loop-slice measured 99 s for 20 ns at typical (schematic), about
       66 minutes
       for the whole run, so the loop bench uses the two-run form.
   * - DR-6
     - The cold-start table counted the lock windows and a random-phase
       acquisition too short, so the total was 6.6 to 7.2 us, not 5.8 us.
     - degrades margin
     - Lock windows of 24 cycles and an aligned divider at release.
     - Not covered yet. The model bench cold-start figure will cover it.
   * - DR-7
     - A target just outside every band passed the count check, and lock wait
       had no exit, so neither locked nor cal_fail rose.
     - blocks the out-of-band cocotb case
     - Lock wait times out into cal_fail after four lock windows.
     - Not covered yet. The controller's cocotb bench will hold both
       out-of-band cases.
   * - DR-8
     - During the relock hold the divider ran on at the preset error and was
       read after release as a 3.8 ns lead, so settling took up to 0.98 us.
     - blocks relock
     - The align input holds cells 3 and 4 and the retime flop in their start
       state, released with hold on one reference edge.
     - Partly covered. align holds fdiv low, but the first fdiv edge after
       release still comes early (pending item align_start_state). Relock
       time waits for the model bench.
   * - DR-9
     - Icp was taken against vctrl, but the pump drives the C2 node, which a
       0.5 ns pulse lifts 0.4 V above vctrl.
     - degrades the agreement rows
     - Icp tabulated against the pump output from 0 to VDD.
     - Pump bench table of Icp against the output voltage, from 0 to VDD.
   * - DR-10
     - The coil's 309 ohm parallel resistance allows at most 0.59 V peak at
       3.0 mA, so the planned swing could not be reached.
     - degrades margin
     - Core at 4.0 mA from a temperature-flat reference, swing 0.5 to 0.9 V.
     - Oscillator bench figure swing_min_v in the sign-off run (schematic):
       0.54 V at typical, 0.41 V at slow
       and up to 0.98 V at fast, so the 0.5 to 0.9 V target is missed at the
       corners while the buffer output stays at least 0.35 V.

2. Second review
================

A second reading of the plan and the specification gave four more cases. They
are kept here in short form with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - State
   * - SR-1
     - A 48-cycle lock window resolves only 2.1% (83 MHz), so a band that can
       be pulled only to 4.03 GHz is reported locked at ratio 20, and loss of
       lock needs 6.25%, more than one band's range.
     - blocks lock detection
     - The PFD flags up or dn pulses wider than a set limit. Lock is declared
       only after a window without flags, and loss when flags persist.
     - Not built yet. The rule is part of the controller's and the PFD's
       description and stands in the pending list.
   * - SR-2
     - A band stored at 1.14 V and -40 C needs more vctrl when the supply rises
       to 1.26 V and the die heats to 125 C, because the varactors see
       vdd - vctrl. vctrl can pass the window and the pump's 1.0 V limit.
     - blocks lock over supply and temperature
     - A bench keeps the band found at one extreme and sweeps supply and
       temperature to the other.
     - Fixed. The varactors are AC-coupled and biased from the flat current,
       and the drift bench keeps a margin of 0.18 V at typical (row
       tuning_drift, schematic).
   * - SR-3
     - Align and release were timed from the late reference, so the 0.5 ns
       step of the transistor run was removed before the loop saw it.
     - blocks the phase-step agreement row
     - Release first, settle, then delay every later reference edge by 0.5 ns.
     - Fixed in the transistor loop run and the behavioural settling run,
       which both step the reference after release.
   * - SR-4
     - Align leaves cells 1 and 2 running and reaches the divider up to 1 ns
       after the reference edge, so relock starts from a random divider phase
       and can exceed 600 ns.
     - blocks relock
     - Retime align with a flop clocked by the reference, and run the model's
       relock from every phase of cell 2 at release.
     - Not built yet. The rule is part of the controller's and the model's
       description and stands in the pending list.
