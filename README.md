# Fossa

Fossa is a 64-word by 4-bit SRAM macro for the packet buffer of a low-power radio,
on IHP SG13G2 sg13_lv devices. The array is 16 rows of 16 8T cells with 4-way column
interleave, so bit b of column group g sits in column 4b + g. Writes use one shared
bootstrapped write word line (WWL), whose pulse width comes from a 5-bit code. At
start-up a small SystemVerilog controller searches for the shortest code that writes and
reads back a built-in word in the critical row, then adds a fixed margin. The pulse must
be long enough to write the far cell and short enough that no half-selected cell of the
same row flips. The main figure is writability under interleaving: the worst local Vth
skew, in units of each device's own mismatch sigma, at which a write still lands and no
half-selected cell flips, at the code that the search sets.

Every block is a hand-written SPICE subcircuit in cells/, and the controller is
rtl/fossa_ctrl.sv with rtl/fossa_search.sv. The bit-cell array and its two cuts (the
critical row, with or without the critical column, and load cells elsewhere) are drawn by
layout/array.py (gdstk)
and pass the kit's DRC and LVS, and the macro's benches simulate their extracted
netlists (capacitance only) with the periphery's schematics.

## Block diagram

```
 CLK  RST_N  user port (A, D, WE, RE)
  |     |        |
  |     v        v
  |   fossa_ctrl (SystemVerilog, launches and samples on CLK falling)
  |     |  start-up search, user port register, code register
  |     v
  |   A[5:0] D[3:0] WE RE PW[4:0]
  v     v
 timing: input latches (open while CLK is low), clock phases
  |          |               |                    |
 predecoder  column select   write start          read phase
 2 x (2:4)   (2:4)           |                    |
  |          |              pulse_gen (one ramp on a binary cap_cmim bank)
 row_decoder |               |
 16 NOR2     |              booster (VWWL rail, cap_cmim kick)
  |          |               |
  +--> wwl_driver x16 on VWWL -------> WWL[15:0]
  +--> rwl_driver x16 on VDD --------> RWL[15:0]
                                         |
 precharge x16 --- array16x16 (8T) --- write_driver x16
                                         |
 read_sense: skewed inverter and keeper per RBL, 4:1 NAND mux, output latch --> Q[3:0]
```

| Block | File | Contents |
|---|---|---|
| Bit cell | cells/bitcell8t.spice | 6T write core, read stack on QB and RWL |
| Array | cells/array16x16.spice | 256 cells, written by cells/gen_netlists.py |
| Wire loads | cells/wireload16.spice | estimated resistance of every drawn array line (the extraction is capacitance only), and capacitance of the VWWL rail and of the drivers' n-well on it, written by cells/gen_netlists.py |
| Timing | cells/timing.spice | one input latch instanced 17 times, clock phases, write start |
| Predecoder | cells/predecoder.spice | static 2:4 NAND2 decode of the row address, active-low |
| Column decoder | cells/column_decoder.spice | 2:4 NAND3 decode with enable and active-high outputs, for the read mux and the write drivers |
| Row decoder | cells/row_decoder.spice | 16 NOR2 of the predecoded lines |
| Pulse generator | cells/pulse_gen.spice | a ramp discharged at a set current from a binary-weighted cap_cmim bank that the code selects, refilled while CLK is low |
| Booster | cells/booster.spice | VWWL precharge with its gate driven from VWWL, cap_cmim bootstrap, kick four gates after the pulse |
| WWL driver | cells/wwl_driver.spice | NAND of row select and pulse, inverter on VWWL |
| RWL driver | cells/rwl_driver.spice | NAND of row select and read phase, inverter on VDD |
| Precharge | cells/precharge.spice | cross-coupled PMOS on WBL and WBLB, precharge of all three lines |
| Write driver | cells/write_driver.spice | tri-state pull-down pair gated by column select and WE |
| Read sense | cells/read_sense.spice | skewed inverter and keeper per RBL, 4:1 mux, latch |

cells/fossa_macro.spice wires the blocks. cells/fossa_cut.spice is the same top with the
array replaced by its cut, array_cut: row 15 and column 15 (the far ends of the bit and
word lines) keep whole cells, and every other place holds a load cell, the three devices
on its live lines (both write access devices and the read access device) with Q on VSS
and QB on VDD. cells/fossa_row.spice, for the half-select bench, keeps row 15 alone whole
(array_row) and has no read-out. cells/timing_loads.spice is the periphery without the
array or the timing block, the load of the timing block's own bench. All four tops and
the array netlists are written by cells/gen_netlists.py.

## Array layout

layout/array.py draws the 8T cell once (4.18 by 1.50 um) and steps it 16 by 16, mirrored
in x and y, with substrate-tie columns at both edges and in the middle and n-well tie
rows at the top and bottom. Metal2 carries the bit lines and VDD, Metal3 the word lines
and VSS. The same script draws the two cuts, array_cut and array_row, from the same
geometry: the load cell is the cell less its pull-ups, pull-downs and read drive, so
every line of a cut runs past the same shapes as in the array. signoff/fossa_array.toml
(kind analog) runs the kit's DRC, LVS and capacitance extraction on all three and the
array_leakage bench on the extracted array, and signoff/fossa.toml gives all three their
layouts, so the macro's benches simulate the extracted netlists. layout/rules.py measures
two of the kit's rules on the three GDS files as well: the farthest N+ area from a substrate tie (LU.b) and the space beside
wide lines on Metal1 to Metal5 and TopMetal2. doc/datasheet.rst has the array's figures
and doc/array16x16_layout.png its plot (``make layout-plot``).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | 10 ns period, 50 % duty |
| RST_N | in | the start-up search runs after it rises |
| A[5:0] | in | A[5:2] row, A[1:0] column group |
| D[3:0] | in | write data |
| WE, RE | in | write or read, WE wins when both are high |
| Q[3:0] | out | read data, held until the next read |
| READY | out | search done, user port live |
| FAIL | out | no code wrote the built-in word |
| CODE[4:0] | out | pulse code in use |
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |

A request registered by fossa_ctrl at CLK falling edge k is sampled by the macro at the
next rising edge and runs in that high phase, and its Q is valid before falling edge
k + 1.

## Results

Every figure of the macro is taken from the clean-clone CI run of 6efe7ce (`.ci/run`,
`signoff run` of both configurations) unless another run is named. Those runs simulate
the extracted array and cuts (capacitance only, layout/array.py) with the schematics of
the periphery, marked "extracted array" below; signoff's own tables call them schematic,
because the periphery is, although each run's netlist holds the extracted array. A
figure marked "model" comes from model/fossa_model.py on block simulations made in the
same run (doc/write_window.rst). doc/datasheet.rst gives every row at every corner.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_typ | 0 bits missed | 0 bits, code 3 | tt_1p20V_25C | met, extracted array |
| function | 0 bits missed | 0 bits, code 3 at each corner | all five | met, extracted array |
| function_row_share (own row) | 0 bits missed | 0 bits | all five | met, extracted array |
| wwl_peak | at most 1.5 V | 1.450 V | ff_1p32V_85C (worst) | met, extracted array |
| boost_code0 (own row) | at least 30 mV above VDD | 45.2 mV (51.1 sf, 55.5 ss, 59.1 ff, 61.4 fs) | tt_1p20V_25C (worst) | met, extracted array |
| writability | at least 3.5 sigma | 7.6 sigma (9.1 tt, 9.0 ss, 8.2 ff, 8.7 sf), half-select limit binding at every corner | fs_1p08V_85C (worst) | met, extracted cut |
| writability_stretch | at least 4.5 sigma | as above | all five | stretch, printed |
| half_select_mc | 0 flips in 30 samples | 0 flips, half-selected cells stay 0.338 V (fs) and 0.410 V (ff) or more from mid-supply | fs_1p08V_85C, ff_1p32V_85C | met, extracted row cut |
| read_access | at most 4 ns | 2.052 ns | ss_1p08V_m40C | met, extracted cut |
| leakage | at most 2 nA a bit | 3.19 nA a bit, the clock stopped low (818 nA), worst of three stopped states | ff_1p32V_85C | missed after three attempts, pending |
| write_energy | at most 1 pJ a word | 1.105 pJ at code 3, the code the search sets | tt_1p20V_25C | missed after three attempts, pending |
| model_agreement | within 0.3 sigma | 0.04 sigma (0.00 tt, 0.04 at the other four); model writability 9.10, 9.04, 8.16, 8.66 and 7.64 sigma at tt, ss, ff, sf and fs | ss, ff, sf, fs (worst) | met, model against extracted cut |
| model_boost (own row) | at least 30 mV above VDD | 95.1 mV (107.3 mV at ss), the model's word line at its code | sf_1p08V_m40C (worst) | met, model |
| logic_bench | 0 failures | 0 | RTL | met |
| logic_reset | 0 unknown bits | 0 | RTL | met |
| flow_route | 0 violations | 0 | routed controller | met |
| flow_slack_slow | at least 0 ns | 0.0725 ns | kit slow Liberty, 5 % derate | met |
| flow_slack_fast | at least 0 ns | 0.127 ns | kit fast Liberty, 5 % derate | met |
| array_leakage (fossa_array) | at most 2 nA a bit | 1.69 nA a bit | ff_1p32V_85C | met, extracted array alone, SIGNOFF PASS |

The model's figure is its own charge balance, anchored only on the cell block's
T_crit,write(0) and on the peak of a half-selected cell's disturbed node at k = 0
(doc/write_window.rst). The one-cell block's own static half-select limit lies 0.04 to
0.14 sigma from the cut (block_error_sigma, printed by the writability bench and judged
by no row). Each half case writes the data on column 15's own driver that loads its
disturbing line, the worse state by 0.3 to 0.6 sigma at fs and ff.

On the schematic with estimated wire loads (CI run of 155bb4d) writability was 6.8 sigma
at fs, read access 1.758 ns at ss, wwl_peak 1.428 V, boost_code0 68.4 mV, write energy
1.067 pJ and leakage 3.185 nA a bit. The extracted word lines carry 33 fF of wiring
against the 9 fF estimated, which took the boost away until the booster was resized
(doc/failures.rst). Which of the changes raised the half-select limit (the extracted
lines, the slower word-line edge or the resized booster) has not been separated.

The booster bench also prints the WWL just before the kick at code 31 (1.01 V at ss,
1.03 V at ff) and the rail droop over T_WL(31) (6.9 mV at ff), and T_WL(31) is 2.83 ns at
ss and 3.25 ns at fs. The writability limits k_write and k_half are the smaller over both
data values. The writability figure, the smallest of the four, is resolved to 0.1 sigma;
each of the other three prints the largest skew at which it passed, a floor of its own
limit no lower than the figure. The skew search starts from the model's figure, so every
case is first tried 0.5 sigma above it. That top doubles while all four pass, and the
half cases are tried first.

The crossing runs of doc/crossings.rst (`make crossings` on 6efe7ce with the timing
block bench's bisection mended, extracted cuts) pass every row at the four crossings of
supply, temperature and process, with the highest word line 1.465 V at fs, 1.32 V and
85 C. With the opposite MIM corner at ff, boost_code0 reads 17.5 mV against at least 30,
which stands in signoff/pending.

The leakage bench holds the macro in three stopped-clock states, 10 us each: the clock
stopped low, stopped high after an idle cycle and stopped high after a read. Each state
must settle, its last two 2 us windows within 0.5 % of each other, and the word read
must still stand at Q at the end. The row takes the worst settled state.

## Running

The EDA tools (ngspice, Icarus Verilog, OpenROAD-flow-scripts, Yosys, KLayout, Magic,
Netgen) and the kit are expected on the machine, as is the sign-off command `signoff`.
From a fresh clone, the main job, the function bench at typical (about 15 minutes of
one core), is

    make function-typ

and the tests are

    make test

Both build what they need first (the generated netlists, the compiled controller and the
array's GDS). `make window` runs the window model's block simulations and curves at the
five corners (about 25 CPU-minutes) and writes doc/window_curves.csv,
doc/window_tcrit.png and model/fossa_model_codes.svh, the logic bench's pass codes
(doc/write_window.rst). `make plots` remakes the datasheet's waveform and leakage plots. `make budget` splits the idle current at ff_1p32V_85C and the write energy
at tt_1p20V_25C by block (doc/budget.rst), outside CI, in about 20 minutes of one core.
`make crossings` and `make crossings-logic` run each block's shortest bench at the
crossings of the supply, temperature, process and MIM ranges and step the controller's
output delay (doc/crossings.rst), outside CI.
`make layout-check` prints the own LU.b and wide-line measures of the array
and fails where a rule is broken.
`.ci/run` runs the tests, the own layout measures and then the whole sign-off of both
configurations. Its wall and CPU time are recorded in doc/timing.rst: 1,800 s and 170
CPU-minutes on 8 cores in the clean-clone run of 7a9214c, within the budget of 200.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which judges every row of
the specification from the benches in signoff/fossa.toml, and the drawn array in
signoff/fossa_array.toml. Each configuration includes its exact copy of the locked
limits (signoff/fossa.limits.toml, signoff/fossa_array.limits.toml). Only a last line of
SIGNOFF PASS is signed off. Until every row is met the verdict is SIGNOFF OPEN at best,
and signoff/pending lists each open row with its best figure and each part not yet
built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the script that writes the regular netlists |
| benches/ | ngspice decks, command benches and their measurement scripts; benches/sizing/ makes the gm/ID and FO4 tables |
| rtl/ | the start-up controller |
| tb/ | Icarus benches and the co-simulation top |
| flow/ | the OpenROAD flow script of the controller |
| signoff/ | configuration, the copy of the locked limits, pending list |
| layout/ | the gdstk script of the array and the own measure of LU.b and wide-line space |
| model/ | the window model, its report script and the pass codes it writes for the logic bench |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, failures, budgets, datasheet, tables and plots |
