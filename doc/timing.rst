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

The times below are the wall times of each run in the clean-clone CI run of 155bb4d (8
cores, each run on one core, eight runs at a time on an otherwise quiet machine), so they
are upper bounds of the single-core CPU time. That tree lumps the cut and row loads and
sets xtrtol 3 on the function deck. A bench's ``minutes`` in its configuration is at least
twice its figure here, and a sample of halfselect is one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run (min)
     - Runs in CI
     - ``minutes``
   * - function
     - 11.6 to 12.5
     - 5 corners
     - 30
   * - writability (search of about 2.6 min, then 16 to 29 skew cycles)
     - 4.7 to 6.6
     - 5 corners
     - 20
   * - halfselect, one sample
     - 0.23 to 0.35 (17.1 for all 60)
     - 30 samples at 2 corners
     - 3
   * - read
     - 0.50 to 0.57
     - 5 corners
     - 5
   * - booster (codes 31, 0 and 31)
     - 0.71 to 0.81
     - 5 corners, and the planted fault at 2
     - 5
   * - leakage (benches/leakage.sp, three stopped states of 10 us)
     - 1.1
     - ff_1p32V_85C
     - 10
   * - write_energy (search on the cut, then the whole-macro write)
     - 3.8
     - tt_1p20V_25C
     - 20
   * - flow (stock ORFS flow of the controller)
     - 1.0
     - once
     - 20
   * - fossa_array (DRC, LVS, extraction, array_leakage, the layout fault)
     - 2.0 CPU-minutes in all (signoff run of fossa_array at 5306892, outside CI)
     - once
     - 5 for array_leakage

The block benches benches/timing_block.sp, benches/pulse_gen.sp,
benches/pulse_gen_mc.sp and benches/cell_write.sp and the split bench benches/budget.py
(``make budget``, about 18 minutes) feed no row, so ``signoff run`` does not run them.
benches/timing_block.sp loads the timing block with the macro's periphery
(cells/timing_loads.spice), so a run takes about 6.3 minutes with two side by side
(``minutes = 15``), and benches/pulse_gen_mc.sp lumps each word line into 30 fF.

CI
--

The clean-clone run of ``.ci/run`` at 155bb4d, with an empty HOME on 8 cores and nothing
else running, passed in 1,197 s of wall time and 120.6 CPU-minutes of its children (the
shell's ``times``, 120.0 user and 0.6 system). fossa ended SIGNOFF OPEN, with only
pending rows failing, and fossa_array SIGNOFF PASS, with the same figures as the runs
before it except the half-select margins, whose samples now draw other numbers
(doc/failures.rst, CI over its CPU budget). The five function runs take 61 of those
minutes, the five writability runs 27 and the 60 half-select samples 17. A 2-core
machine would need about 60 minutes. The run at 10eb84e, which changes only documents
and the pending list, passed the same way in 1,231 s and 123.0 CPU-minutes (122.4 user
and 0.6 system).

Before the cut and row loads were lumped and the function deck moved to xtrtol 3, the
clean-clone run at 5425d06 took 2,115 s and 219 CPU-minutes, at f00a828 2,322 s and 239,
at 013af65 2,943 s and 258 beside the crossing runs, and at 7443a78 3,072 s and 348.
