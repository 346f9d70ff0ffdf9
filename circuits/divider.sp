* ==============================================================================
* divider.sp  multi-modulus divider level, ratios 16 to 31
* ==============================================================================

.include ../circuits/div23_cml_cell1.sp
.include ../circuits/div23_cml_cell2.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/div23_tspc.sp
.include ../circuits/div23_tspc_start.sp
.include ../circuits/retime_tspc.sp

.subckt divider fi_p fi_n p3 p2 p1 p0 align fdiv fo2 ibias_cml1 ibias_cml2 ibias_c2c vdd vss

* CML cells
* Each end-of-cycle pair is gated by the mod signals of the next two cells
* (Huang et al., A 1.78-3.05 GHz fractional-N frequency synthesizer with power
* reduced multi-modulus divider, section 3.4.1). Cell 2 runs on the inverted
* clock and its output is taken inverted, both by crossed wires, which keeps
* the mod3 return from the TSPC cells inside its window. Cell 1 takes its mi
* from cell 2's latch 3 as a CML pair (mo2_p, mo2_n). The CMOS copy mod2
* came back up to 2.2 input periods late at slow, and it now only gates the
* tails of cell 1 and feeds the retime flop.
* The hold pairs of both cells are 1.5 times their sample pairs. At 1 each
* cell also has a balanced state at slow, a 0.08 V toggle at half its input
* that the clock alone never leaves; at 2 cell 1 lost counts at 4.8 GHz at
* slow (fit divider deck and divider bench, schematic).
xcell1  fi_p   fi_n   fo1_p  fo1_n  mo2_p  mo2_n  mod1  mo1_p  mo1_n  p0  mod3  mod2  ibias_cml1  vdd  vss  div23_cml_cell1
xcell2  fo1_n  fo1_p  fo2_n  fo2_p  mq3   mod2  mo2_p  mo2_n  p1  mod4  mod3  ibias_cml2  vdd  vss  div23_cml_cell2

* conversion
xconvert  fo2_p  fo2_n  fo2  ibias_c2c  vdd  vss  cml2cmos

* start flop
* align is taken again on a delayed rising edge of fo2, so cells 3 and 4 leave
* their start state between two fo2 edges, and the edge that took it counts as
* the one on which fdiv rose. An fo2 edge missed in the flop's setup window
* then costs one fo2 period and never a division cycle.
xstart  align  fo2  start  vdd  vss  div23_tspc_start

* TSPC cells
* Cell 2 takes its mi from mq3, cell 3's own copy of mod3, so that the gating
* switches of both CML cells on mod3 stay off the return. Cell 4's copy, mq4,
* drives nothing.
xcell3  fo2  fo3  mod4  mod3  mq3  p2  start  vdd  vss  div23_tspc
xcell4  fo3  fo4  vdd   mod4  mq4  p3  start  vdd  vss  div23_tspc

* retime
xretime  mod2  fo2  start  fdiv  vdd  vss  retime_tspc

* estimated wire load
cw_fo1_p  fo1_p  vss  10f
cw_fo1_n  fo1_n  vss  10f
cw_fo2_p  fo2_p  vss  10f
cw_fo2_n  fo2_n  vss  10f
cw_fo2    fo2    vss  10f
cw_fo3    fo3    vss  10f
cw_fo4    fo4    vss  10f
cw_mod1   mod1   vss  10f
cw_mod2   mod2   vss  10f
cw_mod3   mod3   vss  10f
cw_mod4   mod4   vss  10f
cw_mq3    mq3    vss  10f
cw_mo2_p  mo2_p  vss  10f
cw_mo2_n  mo2_n  vss  10f
cw_start  start  vss  10f
.ends
