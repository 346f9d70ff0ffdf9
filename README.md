# coeur-lock

coeur-lock is a 4.0 to 4.2 GHz integer-N charge-pump PLL for the core clock of a
many-core die in IHP SG13G2. It multiplies a 200 MHz reference by 20 or 21 with
an NMOS LC oscillator and a 4-bit capacitor bank, and runs from 1.2 V ±5% over
−40 to 125 °C. The divider is a chain of four 2/3 cells. The first two are CML
cells whose end-of-cycle latches are powered only while the divider's own mod
signals need them (Huang et al., *A 1.78–3.05 GHz fractional-N frequency
synthesizer with power reduced multi-modulus divider*, sections 3.3 and 3.4).
Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices,
rppd and cap_cmim, and the two gated cells are also drawn by a short gdstk
script, checked and extracted. A SystemVerilog controller searches the bank by counting,
trims the pump for each band and ratio and relocks when the ratio changes, and
an edge-by-edge Python model, fitted to the block benches at each corner,
gives the loop's bandwidth, phase margin, relock and cold-start figures.

## 1. Block diagram

```
ref_in ──┬──────────────► pfd ──up/dn──► cp ──► loop_filter ──vctrl──► vco_core + vco_bank ──► vco_buffer ──► out_p/out_n
         │                 ▲ hold         ▲ trim, hold, vmid                 ▲ band[3:0]              │
         └► ref_div2 ─► clk100            │                                                         ▼
                           │            bias ──► pump, core, buffer, CML cells     div23_cml_cell1/2 (gated) ─► cml2cmos
                           │                                                                        │
                          fdiv ◄──────── retime_tspc ◄──────── div23_tspc ×2 ◄────────────────────────┘
                                          ▲ align                ▲ align, p[3:0]
```

## 2. Results

The figures below come from the fresh-clone sign-off run of commit c15adb2
(`bash .ci/run`), except where a row names the fresh-clone run of 0728e1c,
in which the PLL's benches simulate the drawn cells' schematic with
estimated wire loads, or that of e673282, whose charge curves run each pass
through its errors in one run. Every transistor figure is from the schematic with
junction areas and estimated wire loads, and the cell rows from the
extracted layout. The datasheet (doc/datasheet.rst) gives the runs in full.

| row | limit | figure | run | source |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.903 GHz at fast | vco bench | schematic |
| range_high | at least 4.2 GHz | 4.287 GHz at slow | vco bench | schematic |
| band_overlap | at least 20% | 81.8% at slow | vco bench | schematic |
| bandwidth_min | at least 6 MHz | 7.75 MHz at slow | model bench, pump gain from the measured charge per compare, run of e673282 | model |
| bandwidth_max | at most 10 MHz | 8.79 MHz at fast | model bench, run of e673282 | model |
| phase_margin | at least 50 degrees | 54.4 degrees at fast | model bench, run of e673282 | model |
| relock | at most 600 ns | 490 ns at slow | model bench, run of e673282 | model |
| cold_start | at most 8 us | 6.12 us at slow | model bench, run of e673282 | model |
| reference_spur | at most -42 dBc at slow | -44.9 dBc at slow | spur bench, 255 MHz/V measured | schematic |
| reference_spur_mismatch | at most -42 dBc, 8 samples | -46.7 dBc worst sample at tt | spur bench | schematic |
| lock_typical | at most 100 ppm at tt | 51.5 ppm at tt | loop bench, settling run, run of 0728e1c | schematic PFD, pump, filter, bias and release with the controller RTL, behavioural oscillator and divider |
| lock_every_corner | at most 100 ppm | 90.9 ppm at slow | loop bench, settling run, run of 0728e1c | as above |
| power | at most 30 mW at tt | 14.24 mW at tt | loop bench, ten-cycle run with the counter counting | schematic |
| agreement_ratio_step | at most 20% | 3.2% at fast | loop bench, settling run and model replay, run of e673282 | schematic against model |
| agreement_phase_step | at most 20% | missed at slow, where the model does not settle before the ratio step; 9.5% at tt, 8.6% at fast | loop bench, settling run and model replay, runs of 0728e1c and e673282 | schematic against model |
| logic_bench | 0 failures | 0 | logic bench | model |
| logic_reset | 0 unknown outputs | 0 at tt | logic bench | RTL |
| gating_saving (stretch) | at least 10% at ratio 20 | 32.5% at fast | gating bench, run of 0728e1c | schematic cells with estimated wire loads; not yet on the extracted layout |
| cell1_speed, cell2_speed | at least 4.5 and 2.25 GHz | missed at slow: cell 1 4.2 GHz, cell 2 2.2 GHz | cell benches, run of 0728e1c | extracted |
| jitter, flow | | not built yet | | |

The PFD and pump were redesigned so that the charge they deliver per
reference period follows the DC table near lock. Its slope at the static
offset is 0.84 to 1.25 times the DC current at 0.6 V (charge bench,
fresh-clone run of e673282, trims 0 and 7, every corner) against 2.0 to 2.5
times before, but it bends 22 to 31% away from a straight line at 200 ps,
so the charge rows stay open. The model now applies
the measured charge per compare and takes its loop gain from that slope, and
the trim table is generated from it. The gated cells draw 32.5 to 33.4% less than the same cells held on at
ratio 20 (gating bench, fresh-clone run of 0728e1c, schematic cells with
estimated wire loads). The two
cells are drawn in a two-tier floorplan and pass DRC and LVS. On the
extraction both meet their rows at tt and fast but not at slow, where cell 1
reaches 4.2 GHz (failure log, 7.24), so the PLL's benches simulate the
cells' schematic with estimated wire loads (failure log, 7.17). Everything
still open stands in `signoff/pending`.

## 3. Running it

Two commands set up and run everything on a fresh machine of the project's
kind, from the repository's root:

| purpose | command |
|---|---|
| main job: install, tests, sign-off of every configuration | `bash .ci/run` |
| tests | `make test` |

The project needs the sign-off command `signoff`, ngspice with the kit's OSDI
models, Icarus Verilog (iverilog and vvp), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with the packages of `requirements.txt` (numpy,
scipy, pytest and cocotb; `make plots` also needs matplotlib), and the
KLayout Python named by `$PYTHON_EXE` with gdstk (`layout/requirements.txt`)
for `make layout`, which writes the cells' GDS to build/layout. `make wired`
writes the view of the drawn cells that the PLL's benches simulate, their
schematic with 2 fF of estimated wire on each internal net, to build/wired.
`signoff run signoff/coeur_lock.toml` judges every row of the specification on the PLL,
and `signoff run signoff/div23_cml.toml` judges the drawn cells: DRC, LVS
and their speed rows on the extracted netlist. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item still
missed stands in `signoff/pending` with its reason.

Single benches run at one corner with `make vco`, `make drift`, `make divider`,
`make pfd`, `make pump`, `make charge`, `make spur`, `make bias`, `make search_counter`, `make release`,
`make model`, `make loop`, `make loop-counter`, `make loop-slice`, `make gating` or
`make logic`, each with `CORNER=tt`, `slow` or `fast`. Longer runs outside CI
are `make divider-sweep` (the divider from 3.5 to 4.8 GHz at every corner,
recorded in doc/divider_sweep.rst), `make divider-sweep-extracted` (the same
with cells 1 and 2 extracted, written to doc/divider_sweep_extracted.rst and not run yet) and `make params` (the fitted model
parameters in tests/cases and the generated trim table rtl/trim_table.svh).

## 4. Repository

The folders follow the blocks and their views.

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and the levels vco, divider and pll_core |
| models/ | the coil's pi model |
| benches/ | ngspice benches, the loop run and its measurements |
| sizing/ | gm/ID and delay sweeps that size the blocks, and the wired view of the drawn cells |
| layout/ | the gdstk script of the two gated CML cells |
| rtl/ | the controller and its generated trim table |
| tb/ | the controller's Icarus reset test and cocotb bench |
| model/ | the edge-by-edge model, its fit and its trim table generator |
| signoff/ | the sign-off configurations of the PLL and of the drawn cells, the locked limits and the pending list |
| doc/ | datasheet, review log, failure notes and plots |
| tests/ | unit tests of the measurement code and the model, cases/ with the fitted parameters, faults/ with the planted faults |
