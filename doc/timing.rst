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
machine, and 1,011 s on a quiet machine at 5306892. ngspice drops trtol to 1 in a deck
that holds an XSPICE device, so the function deck sets ``xtrtol=3``. At 3 the five
corners passed with the same code and bits in 700 to 770 s each, side by side with three
other jobs on 8 cores, and at 7 some corners stopped with "timestep too small"
(doc/failures.rst). The bench has ``minutes = 30``.

Cut and row loads
-----------------

The cut and the row carry the cells off the critical lines as loads. Each column's load
cells are one kit device of m copies, which the kit hands to PSP as its exact multiplier
(doc/failures.rst, CI over its CPU budget). The cut has 1,309 devices against 2,149
before and the row 953 against 1,373, so the writability, read, write_energy and
halfselect benches cost about 60 % of what they did.

Bench costs
-----------

The times below come from ``signoff sim`` runs of each bench on the tree that lumps the
cut and row loads and sets xtrtol 3 on the function deck (schematic), with five to eight
runs side by side on 8 cores, so they are upper bounds of the single-core CPU time. A
bench's ``minutes`` in its configuration is at least twice its figure here, and a sample
of halfselect is one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run (min)
     - Runs in CI
     - ``minutes``
   * - function
     - 11.7 to 12.8
     - 5 corners
     - 30
   * - writability (search of 2.6 to 2.8 min, then 16 to 29 skew cycles)
     - 4.5 to 6.5
     - 5 corners
     - 20
   * - halfselect, one sample
     - 0.29 (mean of 60)
     - 30 samples at 2 corners
     - 3
   * - read
     - 0.5 to 0.6
     - 5 corners
     - 5
   * - booster (codes 31, 0 and 31)
     - 0.9 to 1.1 (CI run of f00a828)
     - 5 corners, and the planted fault at 2
     - 5
   * - leakage (benches/leakage.sp, three stopped states of 10 us)
     - 1.4 (CI run of f00a828)
     - ff_1p32V_85C
     - 10
   * - write_energy (search on the cut, then the whole-macro write)
     - 4.3
     - tt_1p20V_25C
     - 20
   * - array_leakage (fossa_array, extracted)
     - 1.8 (CI run of f00a828)
     - ff_1p32V_85C
     - 10

The block benches benches/timing_block.sp, benches/pulse_gen.sp,
benches/pulse_gen_mc.sp and benches/cell_write.sp and the split bench benches/budget.py
(``make budget``, about 18 minutes) feed no row, so ``signoff run`` does not run them.
benches/timing_block.sp loads the timing block with the macro's periphery
(cells/timing_loads.spice), so a run takes about 6.3 minutes (``minutes = 15``, two runs side by side), and
benches/pulse_gen_mc.sp lumps each word line into 30 fF.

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
