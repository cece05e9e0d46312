Simulation cost
===============

Cycle cost of the whole macro
-----------------------------

benches/cycle_cost.py runs benches/cycle_cost.sp, the whole macro (schematic,
fossa_macro with the gated pulse generator) through a supply
ramp, a write, a read, a second write and an idle cycle of the critical word at code 31,
at ss_1p08V_m40C on one core. It writes doc/cycle_cost.csv. ngspice reported 259.4 s of
analysis and 7,957 iterations for 60 ns, and the script shares that time out by the
timepoints of each cycle. The machine was running other simulations at the same time,
so the CPU figures are upper bounds. The macro has 3,467 sg13_lv devices. The 2,602 in
the header of doc/cycle_cost.csv came from a count that stopped at the first nested
subcircuit (pulse_cell in pulse_gen); the count is fixed and the table was not rerun.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Window (ns)
     - CPU (s)
     - Timepoints
   * - supply ramp and first idle cycles
     - 0 to 20
     - 62.9
     - 374
   * - write
     - 20 to 30
     - 62.2
     - 370
   * - read
     - 30 to 40
     - 36.6
     - 218
   * - write
     - 40 to 50
     - 63.9
     - 380
   * - idle
     - 50 to 60
     - 33.8
     - 201

The deck runs at the header's reltol of 1e-4, because at 1e-3 it stops in the first
write at ss (doc/failures.rst). A write then costs about 62 s, over the 40 s that a
function run of about 75 cycles can afford. We cut timepoints rather than the pattern:
the function deck runs at reltol 1e-3, which halved the timepoints of an eight-cycle
read run on the cut (3,068 to 1,439), and uses KLU and a 0.5 ns step limit. The pulse
generator was cut to its gated form, 391 devices, in the same step.

Function bench
--------------

The function run is 705 ns: the supply ramp and reset (3 cycles), the search (26
cycles, a probe of four and one to count the last probe) and the pattern of 16 writes,
16 reads and the four row-share writes and reads (42 cycles). The macro now has 3,053
sg13_lv devices (3,049 before the two kick delay gates of the resized booster, 3,065
before the RBL keepers, the column decoder and the leaner periphery), and a run took
11,500 to 12,200 timepoints on the schematic array. A write cycle costs about 200
timepoints and an idle one about 120, almost all of them within 1.5 ns of a clock edge,
and ngspice spends 90 % of its time evaluating devices (the cost deck at tt: 67 of 74 s
in matrix load), so the cost of a cycle follows the device count.

A whole function run at tt took 1,371 s on one core while seven other runs shared the
machine, and 1,011 s on a quiet machine at 5306892. ngspice drops trtol to 1 in a deck
that holds an XSPICE device, so the function deck sets ``xtrtol=3``. At 3 the five
corners passed with the same code and bits in 700 to 770 s each, side by side with three
other jobs on 8 cores, and at 7 some corners stopped with "timestep too small"
(doc/failures.rst). The bench has ``minutes = 30``.

Drawn cuts
----------

The macro's benches now simulate the extracted array and cuts (capacitance only). The
cuts are drawn (layout/array.py) with one load cell of three devices at every place off
the critical lines, each on its own row's lines as in the array, so the lumped loads of
155bb4d (one kit device with m copies a column) could not stay: array_cut has 923
devices (fossa_cut 1,928 against 1,309) and array_row 848 (fossa_row 1,613 against 953).
The extracted array adds 8,060 capacitors to the whole macro's 3,053 devices, and the
function run at tt took about 14.7 minutes against 11.6 to 12.5 (CI run of 507c4f0).

With the half-select bench on array_cut a sample took 0.61 to 0.82 minutes and the 60
samples 42.8 minutes (CI run of 507c4f0), so the row cut was drawn for it: about 35 s a
nominal sample at fs and ff (signoff sim on the tree of cc332d4, beside two other runs), and 29.9 minutes for the
60 samples in the CI run of cc332d4. The booster bench, whose line load is now
array_cut, took 194 s at tt against 44 s on the schematic of feac24b (signoff sim of
booster, the first beside two other runs and before the booster was resized); its step
limit went from 2 to 10 ps,
which moved its figures by less than 0.6 mV (doc/failures.rst), and a run takes about
0.9 minutes. The writability bench tries the half cases first, which bind at every
corner: a half trial leaves the cell as it was, so its bisection needs no writes, and at
tt on the extracted cut the skew session took 16 cycles against 30 (signoff sim of
writability at tt_1p20V_25C, the first on the tree of 507c4f0, the second with the old
order and the booster of feac24b; the search against known limits in
tests/test_writability.py takes 17 against 30 cycles).

Bench costs
-----------

The times below are the wall times of each run in the clean-clone CI run of 593ef80 (8
cores, each run on one core, eight runs at a time on an otherwise quiet machine), so they
are upper bounds of the single-core CPU time, except where a row names the run of
7a9214c. That tree simulates the extracted array and
cuts, gives the function and search decks a 0.2 ns step limit and runs the window model
in the writability bench. A bench's ``minutes``
in its configuration is at least twice its figure here, and a sample of halfselect is
one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run (min)
     - Runs in CI
     - ``minutes``
   * - function (whole macro, extracted array)
     - 14.3 to 15.7
     - 5 corners
     - 32
   * - writability (search of about 4.5 min, the window model's block simulations and
       charge balance about 2.2 min, then 10 to 12 skew cycles from the model's figure,
       extracted cut; 8.6 min at fs in a signoff sim of the tree of 6efe7ce)
     - 8.2 to 8.6 in the CI run of 7a9214c
     - 5 corners
     - 24
   * - window (``--boost``: the word-line block and the cell block's T_crit,write(0))
     - 0.74 to 0.78 in the CI run of 7a9214c
     - sf and ss, and the planted fault at both
     - 3
   * - halfselect, one sample (extracted row cut)
     - 0.43 to 0.66 (31.0 for all 60)
     - 30 samples at 2 corners
     - 3
   * - read (extracted cut)
     - 0.83 to 0.93
     - 5 corners
     - 5
   * - booster (codes 31, 0 and 31, extracted cut as the line load)
     - 0.90 to 0.97
     - 5 corners, and the planted fault at all 5
     - 5
   * - leakage (benches/leakage.sp, three stopped states of 10 us)
     - 1.2
     - ff_1p32V_85C
     - 10
   * - write_energy (search on the cut, then the whole-macro write)
     - 5.9
     - tt_1p20V_25C
     - 20
   * - flow (stock ORFS flow of the controller)
     - 1.0
     - once
     - 20
   * - fossa_array (DRC 11 s, LVS 3 s and extraction 3 s of the array and both cuts, array_leakage 94 s, the layout fault)
     - about 2 CPU-minutes in all
     - once
     - 5 for array_leakage

The extraction that the macro's benches take (signoff's pex of the array and both cuts,
capacitance only) costs seconds in each run of signoff/fossa.toml.

The block benches benches/timing_block.sp, benches/pulse_gen.sp,
benches/pulse_gen_mc.sp and benches/cell_write.sp, the split bench benches/budget.py
(``make budget``, about 18 minutes) and the model's curves (window_curves, ``make
window``, 25 CPU-minutes for the five corners side by side on the tree of 6efe7ce)
feed no row, so ``signoff run``
does not run them.
benches/timing_block.sp loads the timing block with the macro's periphery
(cells/timing_loads.spice), so a run takes about 6.3 minutes with two side by side
(``minutes = 15``), and benches/pulse_gen_mc.sp lumps each word line into 30 fF.

CI
--

The clean-clone run of ``.ci/run`` at 7a9214c, with an empty HOME on 8 cores and nothing
else running, passed in 1,800 s of wall time and 170.2 CPU-minutes of its children
(169.2 user and 1.0 system), with the same verdicts and figures as the run of 6efe7ce
below. The five function runs took 78 of those minutes (14.9 to 15.9 each), the five
writability runs 42 (8.2 to 8.6 each), the 60 half-select samples 31, the booster and read
runs about 4 each, write_energy 5.7, leakage 1.3 and the two window runs 0.74 to 0.78
each. A 2-core machine would need about 85 minutes.

The clean-clone run at 1a39720, which changes only documents, passed in 1,862 s and
177.1 CPU-minutes (176.0 user, 1.1 system) with the same verdicts.

The clean-clone run of ``.ci/run`` at 6efe7ce, with an empty HOME on 8 cores, passed in
2,159 s of wall time and 179.7 CPU-minutes of its children (178.7 user and 1.0 system).
The crossing runs of doc/crossings.rst, up to four simulations, shared the machine for
most of it, so the wall time and the bench times of that run are upper bounds. fossa
ended SIGNOFF OPEN, with only the pending rows leakage and write_energy failing, and
fossa_array SIGNOFF PASS. That tree runs the mended window model in the writability
bench, starts the skew search from the model's figure, runs the window bench with
``--boost`` and judges boost_code0 at every corner, so long_kick_delay reruns the booster
bench five times. A 2-core machine would need about 90 minutes.

The clean-clone run of ``.ci/run`` at 593ef80, with an empty HOME on 8 cores and nothing
else running, passed in 1,752 s of wall time and 177.6 CPU-minutes of its children (the
shell's ``times``, 176.8 user and 0.8 system). fossa ended SIGNOFF OPEN, with only the
pending rows leakage and write_energy failing, and fossa_array SIGNOFF PASS. The five
function runs take 77 of those minutes, the five writability runs 47, the 60 half-select
samples 31, the window bench 2.5 and the three planted faults about 4. A 2-core machine
would need about 90 minutes.

The clean-clone run at ff8083f, which changes only documents, tests and bench code with
no effect on a figure, passed in 1,747 s and 180.1 CPU-minutes (179.4 user, 0.7 system)
with the same verdicts and figures, so the run-to-run spread on this machine is a few
CPU-minutes. The run at cc332d4, before the window model, passed in 1,605 s and 159.6
CPU-minutes.

The run at 507c4f0, the first on the extracted array, took 1,552 s and 154.6
CPU-minutes and failed: its function run and writability search at sf_1p08V_m40C stopped
in the supply ramp (doc/failures.rst), and its half-select bench ran on the cut rather
than the row cut, 42.8 minutes for the 60 samples.

On the schematic with the lumped loads, the clean-clone run at 155bb4d passed in 1,197 s
and 120.6 CPU-minutes, and the run at 10eb84e in 1,231 s and 123.0. Before the cut and
row loads were lumped and the function deck moved to xtrtol 3, the clean-clone run at
5425d06 took 2,115 s and 219 CPU-minutes, at f00a828 2,322 s and 239, at 013af65 2,943 s
and 258 beside the crossing runs, and at 7443a78 3,072 s and 348.
