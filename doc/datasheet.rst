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

RESULTS_SECTIONS
