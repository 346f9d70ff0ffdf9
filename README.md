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

The following table gives the worst corner of every row of the specification.
All figures come from the fresh-clone sign-off run of commit cd1c971
(`bash .ci/run`). The cell rows and every bench that
drives the divider simulate the extracted layout of the two gated cells, and
every other transistor figure is from the schematic with junction areas and
estimated wire loads. The datasheet (doc/datasheet.rst) gives every corner.

| row | limit | figure | bench | view |
|---|---|---|---|---|
| range_low | at most 4.0 GHz | 3.903 GHz at fast | vco | schematic |
| range_high | at least 4.2 GHz | 4.287 GHz at slow | vco | schematic |
| band_overlap | at least 20% | 81.8% at slow | vco | schematic |
| bandwidth_min | at least 6 MHz | 7.00 MHz at tt | model | model |
| bandwidth_max | at most 10 MHz | 8.76 MHz at fast | model | model |
| phase_margin | at least 50 degrees | 54.3 degrees at fast | model | model |
| relock | at most 600 ns | 490 ns at slow | model | model |
| cold_start | at most 8 us | 6.12 us at slow | model | model |
| reference_spur | at most -42 dBc at slow | -44.9 dBc at slow | spur | schematic |
| reference_spur_mismatch | at most -42 dBc, 8 samples | -47.3 dBc, worst sample at tt | spur | schematic |
| lock_typical | at most 100 ppm at tt | 3.0 ppm at tt | loop, ratio-step run | schematic PFD, pump, filter, bias and release with the controller RTL, behavioural oscillator and divider |
| lock_every_corner | at most 100 ppm | 5.6 ppm at slow | loop, ratio-step run | as above |
| power | at most 30 mW at tt | 15.88 mW at tt | loop, ten-cycle run | schematic, cells extracted |
| agreement_ratio_step | at most 20% | 5.0% at tt | loop, ratio-step run and model replay | schematic against model |
| agreement_phase_step | at most 20% | 19.8% at slow | loop, phase-step run and model replay | schematic against model |
| gating_saving (stretch) | at least 10% at ratio 20 | 33.6% at fast | gating | extracted cells |
| jitter, jitter_stretch | at most 1.5 and 1.2 ps at slow | not built | | |
| logic_bench | 0 failures | 0 | logic | model |
| logic_reset | 0 unknown outputs | 0 | logic | RTL |
| flow rows | | not built | | |
| cell1_speed | at least 4.5 GHz | 4.8 GHz at slow | cell1 | extracted |
| cell2_speed | at least 2.25 GHz | 2.4 GHz at slow | cell2 | extracted |

Lock is judged over a window fixed from 900 to 1100 ns after the 20-to-21
step, in a settling run that carries the ratio step alone, and the phase
step has a run of its own. Both gated cells meet their rows at every corner
on the extraction, driven with the tank swing of the corner's own
oscillator, and the PLL's benches simulate that extraction. The gated cells
draw 33.5 to 34.1% less than the same cells held on. The divider starts and
counts exactly with slow transistors at −40 °C (row divider_start_cold). The
charge rows, Kvco's spread, the jitter and flow rows and the misses at the
crossings of the ranges stay open, and every open item stands in
`signoff/pending`.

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
writes the drawn cells' schematic with 2 fF of estimated wire on each internal
net to build/wired, the view of the schematic divider sweep.
`signoff run signoff/coeur_lock.toml` judges every row of the specification on the PLL,
and `signoff run signoff/div23_cml.toml` judges the drawn cells: DRC, LVS
and their speed rows on the extracted netlist. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item still
missed stands in `signoff/pending` with its reason.

Single benches run at one corner with `make vco`, `make drift`, `make start`, `make divider`,
`make pfd`, `make pump`, `make charge`, `make spur`, `make bias`, `make search_counter`, `make release`,
`make model`, `make loop`, `make loop-counter`, `make loop-slice`, `make gating` or
`make logic`, each with `CORNER=tt`, `slow` or `fast`. Longer runs outside CI
are `make divider-sweep` (the divider from 3.5 to 4.8 GHz at every corner,
recorded in doc/divider_sweep.rst), `make divider-sweep-extracted` (the same
with cells 1 and 2 extracted, recorded in doc/divider_sweep_extracted.rst), `make crossings` (the
shortest bench of each block at four crossings of the ranges that no corner
holds, recorded in section 3 of the datasheet) and `make params` (the fitted model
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
