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
16 reads and the four row-share writes and reads (42 cycles). The macro now has 3,049
sg13_lv devices (3,065 before the RBL keepers, the column decoder and the leaner
periphery), and a run takes 11,500 to 12,200 timepoints. A write cycle costs about 200
timepoints and an idle one about 120, almost all of them within 1.5 ns of a clock edge,
and ngspice spends 90 % of its time evaluating devices (the cost deck at tt: 67 of 74 s
in matrix load), so the cost of a cycle follows the device count.

A whole function run at tt took 1,371 s on one core while seven other runs shared the
machine. Looser solver settings halved that but stopped some corners with "timestep too
small", so the deck keeps its tolerances (doc/failures.rst). In the clean-clone CI run of f00a828 the five
corners ran side by side with three other runs on 8 cores and took 22 to 24 minutes of
wall time each, so the bench keeps ``minutes = 55``.

Bench costs
-----------

The times below are the wall times of each run in the clean-clone CI run of f00a828 (8
cores, each run on one core, eight runs at a time on an otherwise quiet machine), so
they are upper bounds of the single-core CPU time. A bench's ``minutes`` in its
configuration is at least twice its figure here, and a sample of halfselect is one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run (min)
     - Runs in CI
     - ``minutes``
   * - function
     - 22.0 to 24.3
     - 5 corners
     - 55
   * - writability (search, then 15 to 28 skew cycles of about 20 s)
     - 10.1 to 15.0
     - 5 corners
     - 50
   * - halfselect, one sample
     - 0.59 (mean of 60)
     - 30 samples at 2 corners
     - 5
   * - read
     - 1.1 to 1.3
     - 5 corners
     - 10
   * - booster (codes 31, 0 and 31)
     - 0.9 to 1.1
     - 5 corners, and the planted fault at 2
     - 5
   * - leakage (benches/leakage.sp, three stopped states of 10 us)
     - 1.4
     - ff_1p32V_85C
     - 10
   * - write_energy (search on the cut, then the whole-macro write)
     - 8.2
     - tt_1p20V_25C
     - 20
   * - array_leakage (fossa_array, extracted)
     - 1.8
     - ff_1p32V_85C
     - 10

The block benches benches/timing_block.sp, benches/pulse_gen.sp,
benches/pulse_gen_mc.sp and benches/cell_write.sp (2.4 minutes on one core) and the
split bench benches/budget.py (``make budget``, about 18 minutes) feed no row, so
``signoff run`` does not run them. benches/timing_block.sp loads the timing block's
outputs with kit capacitors sized to their next stages rather than with the stages
themselves, and benches/pulse_gen_mc.sp lumps each word line into 30 fF. The function
and read benches carry the real loads.

CI
--

The clean-clone run of ``.ci/run`` at f00a828, with an empty HOME on 8 cores and nothing
else running, passed in 2,322 s of wall time and 239 CPU-minutes of its children (the
shell's ``times``, 238.3 user and 0.8 system). fossa ended SIGNOFF OPEN, with only
pending rows failing, and fossa_array SIGNOFF PASS. The five function runs take about
115 of those minutes, the five writability runs about 63, the 60 half-select samples
about 36 and the write_energy run, which now runs the search, about 8. A 2-core machine
would need about 120 minutes, at the 2-hour limit, and the budget of 200 CPU-minutes is
still missed (signoff/pending, ci_time).

The clean-clone run at 5425d06, which shares the search step of the write_energy and
budget benches and the tests' table writer, passed the same way in 2,115 s and 219
CPU-minutes (218.7 user and 0.8 system), with the same figures.

The run at 013af65 passed the same way in 2,943 s and 258 CPU-minutes while the crossing
runs of doc/crossings.rst shared the machine, and the runs at dd9f449 and 3d73590 took
257 and 253 CPU-minutes.

The run before, at 7443a78, took 3,072 s and 348 CPU-minutes and failed on a half-select
sample that stopped at ff and on the routed controller's slow slack (doc/failures.rst).
The lower cost since comes from the writability search, which resolves only the smallest
case, and from 402 fewer devices in the macro from the ramp pulse generator and the
leaner timing block.
