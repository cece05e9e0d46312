Design review
=============

The plan was reviewed before design work by reading it against the specification,
working concrete cases through it. A second reading added cases 10 to 13, and the
review of the first cut added cases 14 to 22. Their figures come from per-block supply
meters, a one-cell write-window sweep and the CI run of the first cut, all on the
schematic with estimated wire loads. Case 23 reviews the change of the pulse generator
from delay cells to a ramp, case 24 the move of the macro's benches to the extracted
array, and case 25 a load that the window model found missing from the macro. Cases 26
to 30 come from a review of the extracted macro with the window model (main at
839bcf7), measured from a clean-clone CI run, the window bench with the charge
balance's own limits printed, and writability runs with the half cases' words changed.
Each row names the run or test that covers it and whether that exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The controller launched on CLK rising, the edge that closes the input
       latches, so each probe compared the previous read and FAIL rose at every
       corner.
     - blocks
     - fossa_ctrl launches and samples on CLK falling, and each read is compared at
       the falling edge after the high phase in which it ran.
     - tb/tb_ctrl.sv against a macro model with the macro's latency, and the
       planted patch tests/faults/ctrl_early_compare.patch (exists); function
       (exists)
   * - 2
     - Same-edge launch races the latch hold at the d_cosim boundary, because the
       bridge delay is fixed while the clock insertion doubles from ff to ss.
     - blocks at ss
     - Falling-edge launch gives half a cycle of setup and hold, the user port
       included.
     - function at ss and ff (exists); the search on the cut with the d_cosim output
       delay at 20 ps and 1 ns at ss and ff, make crossings-logic (exists, outside CI,
       doc/crossings.rst, code 3 and READY in every run)
   * - 3
     - A rail that floats before the selected WWL charges shares charge with it
       and ends near 0.75 VDD, and a kick that lands first overshoots.
     - blocks
     - The rail precharge stays on until the WWL has risen, then is released as
       the capacitor is kicked, its gate driven from VWWL.
     - booster bench, wwl_before_kick_v (exists)
   * - 4
     - A booster bench with one driver on the rail misses the 60 to 80 fF of
       fifteen deselected drivers and their n-well.
     - blocks
     - The booster bench carries all sixteen drivers, an n-well estimate and the
       rail wire, and the capacitor is sized on that load.
     - booster bench (exists); the window model's word-line block carries the same
       load, and model_agreement at five corners (exists); the macro now carries the
       n-well estimate too (case 25)
   * - 5
     - The fast corner took the MIM corner with the least boost.
     - costs margin
     - ff and fs take the largest MIM, ss and sf the smallest; opposite MIM
       corners are crossings.
     - wwl_peak at ff (exists); the booster and pulse generator decks at ss and ff with
       the opposite MIM corner (exists, outside CI, doc/crossings.rst)
   * - 6
     - Fifteen deselected driver PMOS see a boosted source with the gate at VDD,
       and the rail droop was in no bench.
     - costs margin
     - The booster bench prints the droop over T_WL(31).
     - booster bench, droop_mv (exists)
   * - 7
     - An ungated 31-cell delay chain makes every write cost 30 s or more of CPU,
       so CI could not finish in its budget.
     - blocks CI
     - Delay cells are enabled by a thermometer of the code and reset in parallel;
       a four-cycle whole-macro deck is timed before cycle counts are fixed.
     - doc/timing.rst (exists), CI wall time
   * - 8
     - The write-energy budget counted only the four written bit lines.
     - blocks
     - Budget all sixteen lines, the gated chain, the clock and latches and the
       data lines.
     - write_energy (exists)
   * - 9
     - A charge-balance model from DC currents is 10 to 20 % off in T_crit, 1 to 3
       sigma.
     - blocks
     - The model is anchored at k = 0 by a one-cell simulation at the same corner
       and takes only its slope from device sensitivities.
     - model_agreement at five corners (exists): model/fossa_model.py anchors only
       figures taken at k = 0 on a one-cell block simulation at the corner, and every
       limit in k comes from its charge balance (case 26); tests/test_model.py (exists)
   * - 10
     - The code is set once at start-up. A die that leaves reset hot at high
       supply and then cools to -40 C at 1.08 V writes with a code that was right
       for the other extreme.
     - blocks
     - M is to be chosen so that a code found at any allowed supply and
       temperature still gives the required writability at any other on the same
       die, with writability runs that take the code found at the opposite
       extreme.
     - writability with the code found at the opposite extreme, ss and sf both ways (exists, outside CI, doc/datasheet.rst)
   * - 11
     - A function pattern with one word a row cannot see a write that also
       overwrites the other words of its row, such as a column select that
       ignores A[0].
     - blocks
     - The function run also writes four different words into the four column
       groups of row 9 and reads all four back.
     - function, row_share_bits_missed (exists)
   * - 12
     - Bisecting only inside a window around the model's figure lets a wrong model
       set the transistor result that is meant to check it.
     - blocks
     - The skew search tries every case at a fixed top of 12.8 sigma, doubled while
       all four pass, and bisects down from there to 0, so no estimate bounds the
       result.
     - writability (exists)
   * - 13
     - The 8T cell is asymmetric (the read stack loads QB), yet the write and
       half-select limits named no data value, so the easier value could stand for
       both.
     - blocks
     - k_w and k_h are the smaller limit over both values, with the skew
       directions mirrored for each.
     - writability, k_write0, k_write1, k_half0, k_half1 (exists; the case that sets the
       figure is resolved to 0.1 sigma, and each other one is shown to pass just below
       that case's failure)
   * - 14
     - With CLK stopped high nothing holds RBL. At ff and 85 C it leaks to 0.61 V in about 100 us, the 16 sense inverters draw 272 uA, and the open output latch turns the word's 1 bits to 0.
     - blocks
     - Every RBL has a keeper in read_sense, a 0.15/1 um PMOS from VDD gated by the sense inverter's output. The 16 off stacks of a line leak about 8 nA at ff and 85 C, and the keeper gives 3.2 uA at ss and -40 C against 31 uA from one read stack at RBL = 0.8 V (operating points of single kit devices). Read access at ss went from 1.52 to 1.60 ns (signoff sim of read, schematic).
     - leakage on benches/leakage.sp (exists): the clock stopped low, stopped high after an idle cycle and stopped high after a read, each held 10 us with two late windows and a settled flag, and Q checked after the read. At ff_1p32V_85C the three states settle at 1,395, 1,307 and 1,305 nA, and RBL of a stored 1 stays 0.2 mV below VDD (signoff sim of leakage, schematic). With the keeper removed the two high states do not settle and reach 176 and 262 uA. The read bench at ss, sf and ff (1.60, 1.27 and 0.68 ns) and the function bench at tt (0 bits missed at code 3), signoff sim, schematic (exist)
   * - 15
     - The periphery leaks 1.36 uA at ff, against 512 nA for the whole macro, because it was sized for 1.48 ns of access against 4 ns.
     - blocks
     - A leakage budget per block (doc/budget.rst), met by fewer, smaller, stacked and longer devices, and a leaner cell. The timing block now has one 9-device latch instanced 17 times and longer pull-ups, 192 devices against 226, and leaks 92 nA at ff against 333 nA (benches/timing_block.sp, schematic, outputs then loaded by kit capacitors; 93 nA with the macro's periphery as its load, signoff sim of timing_block at ff_1p32V_85C). The RWL and WWL drivers, the decoders and the write drivers now have long pull-ups where they are off at idle, and the row predecoders lost their unused outputs, so the macro idles at 963 nA against 1,414 nA (3.76 nA a bit, budget bench at ff_1p32V_85C, schematic). The row decoder, the pulse generator and the write drivers meet their budgets. The array (518 nA) and the read sense (133 nA) are the largest misses.
     - leakage (exists, missed at 3.19 nA a bit with the leaner cell and the RBL keeper, 815 nA with the clock stopped low, signoff sim at ff_1p32V_85C on f9c8832; 3.96 nA a bit with the old cell); make budget, the split by block with its shares checked against the whole macro to 0.1 % (exists, outside CI); array_leakage on the extracted array (exists, met at 1.69 nA a bit with the leaner cell, 2.34 before); benches/timing_block.sp (exists)
   * - 16
     - Write energy is 1.73 pJ at code 3: clock nets and latches 0.69 pJ, precharge of 12 half-selected lines 0.50 pJ, pulse generator 0.31 pJ.
     - blocks
     - An energy budget per block (doc/budget.rst), and the bench writes at the code that the search sets. benches/write_energy.py runs the search on the cut and then the whole-macro write at its code, and the precharge devices went from 0.6 to 0.3 um. The write costs 1.140 pJ at code 3 (signoff sim of write_energy at tt_1p20V_25C, schematic). Of what is left, the refill of the 12 half-selected columns (278 fJ) is set by the cell and the pulse width, and the clocks and latches take 298 fJ.
     - write_energy (exists, missed at 1.140 pJ); make budget (exists, outside CI)
   * - 17
     - The kick lands 320 to 456 ps after the WWL rises, so at code 3 the WWL peaks at 1.21 V (tt) and at code 0 below the supply, while a nominal cell writes in 70 to 95 ps. No write in operation is boosted.
     - blocks the technique
     - The kick follows pulse by two minimum gates and a one-stage driver, and the capacitor grew from about 16 to 26 fF to make up the charge that the line then takes from the rail. With the ramp pulse generator the code 0 word line peaks 68 mV (sf) to 109 mV (ff) above VDD, and code 31 peaks at 1.43 V at ff (booster bench in the CI run of 013af65, schematic, leaner cell and periphery).
     - booster bench at codes 0 and 31 with the own row boost_code0, at least 30 mV (exists; the old booster gave -16 mV at tt in signoff sim of booster, schematic); planted fault long_kick_delay (exists)
   * - 18
     - The search sets code 3 (c_min 0) at every corner, because T_WL(0) is 277 to 404 ps against 70 to 95 ps needed.
     - costs the technique
     - Spend the writability margin on a leaner cell, so that the search lands above code 0 at the slow corners. The cell now has 0.15 um access devices, 0.25 um pull-downs, 0.15 by 0.30 um pull-ups and a 0.20 um read stack, which cut the extracted array leakage from 2.34 to 1.69 nA a bit. The search still lands on code 0, because an unboosted nominal cell writes in 133 ps at ss and 111 ps at sf against a T_WL(0) of 483 and 384 ps (signoff sim of cell_write and pulse_gen, schematic). Weakening the access device further buys little (L from 0.13 to 0.5 um lengthens the write by about 35 %) and costs tenfold NMOS leakage, so the rest must come from a T_WL(0) below the critical pulse at ss, with the code 0 kick still inside it.
     - doc/write_window.rst, from cell_write and pulse_gen at five corners (exists, schematic); the code that the writability search sets at ss and sf (exists, still 3 with c_min 0, so the case stays open)
   * - 19
     - Writability has no figure at ss, its bisection is coarse outside 3 to 5 sigma and caps at 12.8 sigma, and its session ends after a number of seconds.
     - blocks
     - The skew session starts from a supply ramp on KLU and writes a nominal 0 in its first cycle. Every case is tried at one top, which doubles while all four pass; the case that fails lowest is bisected to 0.1 sigma and each other case is tried once just below its failure, so the smallest limit is exact to 0.1 sigma in about 15 trials, and the session is bounded by trial count, not seconds.
     - writability at five corners (exists, 6.8 sigma at fs and 8.6 at ss with the leaner cell in the CI run of 013af65, schematic; 11.2 and 12.3 with the first cell); tests/test_writability.py for the bracket (exists); model_agreement at five corners (exists)
   * - 20
     - Code across extremes was planned across two processes, so a die searched hot at 1.32 V and writing cold at 1.08 V was never run.
     - costs margin
     - Search and write on the same process at the two extremes, both ways.
     - writability at ss and sf, 1.32 V and 85 C (exists, outside CI, doc/datasheet.rst): the search sets code 3 hot as cold, and the write holds 12.3 to 14.3 sigma
   * - 21
     - A model fault aimed at the writability bench reruns a 20 to 40 minute bench at five corners.
     - costs CI time
     - Aim it at a short bench of the model's own. The window bench (benches/window.py) runs only the model's block simulations, about 1.4 minutes a corner, and its own row model_boost holds the model's word-line level at its code at least 30 mV above VDD at sf and ss. The writability bench, which also prints model_error_sigma, is never rerun by a fault.
     - the planted fault tests/faults/booster_small_bootstrap_cap.patch, a bootstrap capacitor of a tenth of its area, on model_boost (exists; the model's word line 3.9 mV above VDD at sf and 5.0 mV at ss with it, against 95.1 and 107.3 mV, in the CI run of 593ef80)
   * - 22
     - CI costs about 320 CPU-minutes, which a 2-core machine finishes in about 160 minutes against the 2-hour limit. The five function runs (about 25 minutes each), the five writability runs and the 60 half-select samples are most of it.
     - blocks landing on a small machine
     - Cycles, devices and tolerances are cut where a figure allows: a search probe of four cycles with both reads registered (READY after 26 cycles, not 31), a half-select row without the read-out and its idle cycle, the read bench at reltol 1e-3, a writability search that resolves only the smallest case, and 402 fewer devices from the ramp pulse generator and the leaner timing block. The per-cycle cost is set by the device count. Looser tolerances on the decks that carry the controller (xtrtol 7, or chgtol 1e-13 before or after the supply ramp) halved a run but stopped two of five function runs with "timestep too small", and reltol 1e-3 on the skew trials raised the fs limit by 0.3 sigma, so none of those was kept (doc/failures.rst). The load cells of the cut and the row were then one kit device with m copies a column, the kit's exact multiplier (the cut 1,309 devices against 2,149), and the function deck runs at xtrtol 3, which passed at all five corners in about 60 % of the time. With the cuts drawn and extracted (case 24) each load cell is its three drawn devices again (fossa_cut 1,928 devices, fossa_row 1,613); the half-select bench keeps the row cut, the writability bench tries the half cases first, and the booster bench runs at a 10 ps step limit.
     - doc/timing.rst, CI wall and CPU time (exists, 177.6 CPU-minutes and 1,752 s in the clean-clone CI run of 593ef80 with the window model, 159.6 and 1,605 s at cc332d4 on the extracted array, within the budget; 120.6 CPU-minutes at 155bb4d on the schematic with lumped loads, 219 at 5425d06, 348 before); tests/test_netlists.py checks that every line of the cut and the row carries sixteen cells
   * - 23
     - The pulse generator moved from 31 thermometer-enabled delay cells (391 devices, 209 nA at ff with the clock low) to one ramp on a binary cap_cmim bank (31 devices, 23 nA, both in benches/pulse_gen.sp, schematic). A ramp can lose monotonic order at a carry, and the kit's MIM corner runs against its transistor corner, so at fs T_WL(31) is 3.22 ns and the steps reach 116 ps (benches/pulse_gen.sp, schematic, before the base capacitor grew; the CI run of dd9f449 gives 3.28 ns at fs in the booster bench).
     - costs margin
     - Each capacitor is 0.06 um narrower than its weight (2 um a step) to cancel the perimeter and switch junction at the carries, and the 1 um sink was sized across the corners with the MIM corner in.
     - benches/pulse_gen.sp at five corners and benches/pulse_gen_mc.sp, 10 samples at ss and ff with every step positive (exists, outside CI); the function and writability rows at five corners (CI)
   * - 24
     - The macro's benches took each word line at the 9 fF of wiring that cells/wireload16.spice estimated; the drawn array gives 33 fF (13 fF of it to the row's own RWL). On the extracted line the booster kicked while the line's far end stood at 0.6 to 0.7 of VDD, the line took the boost back from the released rail, and boost_code0 read -27 mV at sf and -16 mV at ss, against at least 30 mV (signoff sim of booster on the extracted cut).
     - blocks
     - The macro's benches simulate the extracted array and its cuts, drawn by layout/array.py from the array's geometry, and cells/wireload16.spice keeps only the lines' resistance and the VWWL rail. The kick now waits four gates, the capacitor is 5.6 um square (about 46 fF) and the rail's precharge device 16 um (doc/failures.rst, Booster lost its boost on the extracted word line). The skew bench finds the critical cell's six write-core devices by their nets in the flat extracted netlist.
     - booster on the extracted cut at five corners (exists; boost_code0 51.1 mV at sf and 55.5 mV at ss, wwl_peak 1.450 V at ff, CI runs of 507c4f0 and cc332d4); the planted fault tests/faults/booster_long_kick_delay.patch (exists, boost_code0 13.3 mV at sf with it, signoff sim on a patched copy and the CI run of 593ef80); tests/test_writability.py finds the six devices in a flat extracted case and refuses a missing, extra or misplaced one (exists); DRC and LVS of the array and both cuts in signoff/fossa_array.toml (exists)
   * - 25
     - The booster benches carried a 48 fF estimate of the sixteen drivers' n-well on VWWL, but the macro's netlists did not, so the macro's word line peaked 17 mV higher than the block that sizes the booster and feeds the model (1.326 against 1.308 V at tt, code 3). With its word-line block's bit lines also tied to VDD, the model's half-select anchor sat 0.12 to 0.18 sigma below the cut.
     - costs margin
     - The n-well estimate is part of cells/wireload16.spice, which the macro, its cuts and every booster bench include, and the word-line block writes 0101 to group 0 through every column's precharge and write driver (doc/failures.rst, Window model's half-select limit low against the cut).
     - writability and model_agreement at five corners on the extracted cut (exists; 9.1, 9.0, 8.2, 8.7 and 7.6 sigma at tt, ss, ff, sf and fs, the model within 0.04 to 0.11 sigma, CI run of 593ef80); booster and model_boost (exists); tests/test_netlists.py (exists)
   * - 26
     - Case 9 made the static half-select limit an anchor. The half-select limit binds and is static at code 3, so the model's writability was the cell block's bisected limit (7.56 against 7.56 at fs) and model_agreement compared the block with the cut. The charge balance alone gave 8.50, 8.16, 8.00, 7.10 and 7.81 sigma at tt, ss, sf, fs and ff against 9.1, 9.0, 8.7, 7.6 and 8.2 on the cut, and wrote 5 to 11 % fast. A device table off by 2 sigma would have left the row unchanged.
     - the row tests nothing
     - The model anchors only figures taken at k = 0: T_crit,write(0) of each data value and the peak of each half case's disturbed node under the whole code 31 pulse, which sets a gate correction of the disturbing access device. Compared node by node with the block, the charge balance lacked the Q-QB coupling (0.62 of 2.03 fF), the word line's coupling into the nodes, the lines' start above VDD and the write driver's inner node joining a falling line. It now takes the capacitance matrix on a grid of Q and QB, each line's capacitance against its level and the lines' start levels from the block (doc/write_window.rst). The block against the cut is printed as block_error_sigma and judged by no row.
     - model_agreement at five corners (exists; 0.00 to 0.04 sigma, block_error_sigma 0.04 to 0.14, clean-clone CI run of 6efe7ce); the window bench at five corners on the tree committed as 6efe7ce: charge balance within 1.5 % of the block's T_crit,write(0), peaks within 2 mV, static half limits within 0.02 to 0.14 sigma of the block's, model writability 9.10, 9.04, 8.66, 7.64 and 8.16 sigma at tt, ss, sf, fs and ff; tests/test_model.py: a 20 % stronger access table against the same block peak moves the half limit down by the factor its equations give, and the coupled-node, word-line and line-capacitance cases have known answers (exists)
   * - 27
     - The half case's written word moves the binding limit by 0.3 to 0.4 sigma through the half-selected column's own tri-stated write driver (D3 for column 15), not through the neighbour's coupling (half1 at fs 7.6 sigma with D3 = 0, 7.9 with D3 = 1). The bench's words held the worse state by chance and said nothing of it, and the model's cell block held its driver's data at 0 in both half cases.
     - costs margin
     - Both half cases were run both ways at fs and ff. The driver's inner node, precharged a threshold below its gate, joins the disturbing line once that line has fallen about 0.45 V below the gate and returns 0.9 to 2.3 fC to it as the disturbed node peaks (doc/write_window.rst). Each half case keeps the D3 that puts the node on its disturbing line (half1 0x5, half0 0xA), the bench says why, and fossa_model.CASES gives the cell block the same data.
     - writability runs of one half case each at fs and ff with D3 both ways (exists, outside CI, doc/write_window.rst); tests/test_writability.py holds each half word to its state (exists); writability and model_agreement at five corners (exists, clean-clone CI run of 6efe7ce)
   * - 28
     - boost_code0 was judged at sf and ss only, for a reason quoted from a schematic run. On the extracted cut tt is the lowest (45.2 mV, against 51.1 at sf and 55.5 at ss), so a change that cost 16 mV of code-0 boost everywhere would have passed.
     - costs margin
     - The row is judged at every corner. The planted fault long_kick_delay reruns the booster bench, about one minute, at all five.
     - boost_code0 at five corners and the long_kick_delay fault (exists; 45.2 mV at tt to 61.4 at fs, and -14.4 to 14.3 mV with the fault, clean-clone CI run of 6efe7ce)
   * - 29
     - CI took 192 CPU-minutes against a budget of 200 while the next work adds half cases, stopped states and patterns.
     - costs CI time
     - The window bench in CI runs only the model's word line at its code (word-line block and the cell block's T_crit,write(0), about one minute against two), since the writability bench runs the whole model at every corner. The skew search on the cut starts from the model's figure, first trying every case 0.5 sigma above it and the binding case 0.5 sigma below it, and a case that has not failed is tried once just below the smallest failure, so the figure at fs takes fewer cycles (tests/test_writability.py finds the same figure from a wrong guess). The model's device tables are read about twice as fast.
     - doc/timing.rst from the clean-clone CI run (exists; 170.2 CPU-minutes and 1,800 s at 7a9214c on a quiet machine, against 192 at 839bcf7)
   * - 30
     - ``make crossings`` stopped at ff, 1.32 V, -40 C, because the timing block bench's setup and hold bisection ended on a failing point (its rerun at the last passing hold time read la2 low), so the later crossings never ran.
     - blocks the crossing record
     - The bisection reports its last pass that repeats and says plainly when a bisected pass did not (doc/failures.rst), and the crossings ran whole on the extracted design.
     - ``make crossings`` (exists, outside CI, doc/crossings.rst: ran whole on 6efe7ce with the mended bisection, one step back of 1.95 ps at ff and -40 C, every row held at the four process, supply and temperature crossings; boost_code0 17.5 mV at ff with cap_bcs, in signoff/pending); tests/test_timing_block.py runs the deck's bisection on a sample-and-hold of known timing and on one that never passes (exists)
