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

The function run is 695 ns: the supply ramp and reset (3 cycles), the search (25
cycles, a probe of four) and the pattern of 16 writes, 16 reads and the four row-share
writes and reads (42 cycles). At tt_1p20V_25C it took 24.0 min of wall time and 13,789
timepoints in ``signoff sim signoff/fossa.toml function --corner tt_1p20V_25C``, with up
to three other runs on the machine, so the bench keeps ``minutes = 55``. The search of
31 cycles took 14,600 timepoints. A write cycle costs about 220 timepoints and an idle
one about 120, almost all of them within 1.5 ns of a clock edge, and ngspice spends 90 %
of its time evaluating devices (the cost deck at tt: 67 of 74 s in matrix load), so the
cost of a cycle follows the device count.

Bench costs
-----------

Each bench was run once with ``signoff sim`` at the corner named, on one core, while
other simulations shared the machine, so these CPU times are upper bounds. The
half-select figure at reltol 1e-3 is the mean of the 60 sample decks of a CI run, rerun
with plain ngspice eight at a time, and the array's drc, lvs and pex come from
``signoff run signoff/fossa_array.toml``. A bench's
``minutes`` in its configuration is about twice its figure here, and a sample of
halfselect is one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (min)
     - Runs in CI
   * - function
     - tt_1p20V_25C
     - 27.7
     - 5 corners
   * - writability (search 8.3 min of wall time, 34 skew trials 12.4 min of CPU)
     - ss_1p08V_m40C
     - 20.7
     - 5 corners
   * - halfselect, one sample at reltol 1e-4 and 0.1 ns
     - tt_1p20V_25C
     - 2.2
     - 30 samples at 2 corners
   * - halfselect, one sample at reltol 1e-3 and 0.1 ns (mean of 60)
     - fs_1p08V_85C, ff_1p32V_85C
     - 0.94
     - 30 samples at 2 corners
   * - read at reltol 1e-3
     - ss_1p08V_m40C
     - 1.6
     - 5 corners
   * - halfselect, row without read-out, one sample (994 timepoints)
     - tt_1p20V_25C
     - 0.79
     - 30 samples at 2 corners
   * - halfselect, row without read-out, 30 samples eight at a time (mean)
     - fs_1p08V_85C
     - 0.86
     - 30 samples at 2 corners
   * - leakage (benches/supply.sp)
     - tt_1p20V_25C
     - 4.5
     - ff_1p32V_85C
   * - write_energy (benches/supply.sp)
     - tt_1p20V_25C
     - 4.5
     - tt_1p20V_25C
   * - booster
     - tt_1p20V_25C
     - 1.9
     - 5 corners
   * - array_leakage (fossa_array, extracted)
     - ff_1p32V_85C
     - 2.3
     - ff_1p32V_85C
   * - drc, lvs and pex of the array (fossa_array)
     - none
     - 0.5
     - once

The halfselect deck now runs at reltol 1e-3 with its 0.1 ns step limit (about 1,040
timepoints a sample against 2,500), which halves the second largest item of the
sign-off. A 0.5 ns limit saved a little more but stopped 14 of 60 samples
(doc/failures.rst).

CI
--

The clean-clone run of ``.ci/run`` that first carried the drawn array, with an empty
HOME on 8 cores, took 2,598 s of wall time and 327 CPU-minutes of its children (the
shell's ``times``). Its half-select decks ran at a 0.5 ns step limit and 14 of them
stopped, so that run failed and its cost is a lower bound. The budget is 200
CPU-minutes, and the sign-off stays over it (signoff/pending, ci_time).

The next clean-clone run, with the half-select decks back at the 0.1 ns limit, passed
(both configurations SIGNOFF OPEN) in 2,563 s of wall time and 320 CPU-minutes of its
children. A 2-core machine would need about 160 minutes for it, past the 2-hour limit.


Two runs of ``.ci/run`` on clean clones with an empty HOME, on 8 cores, took 3,612 s and
3,401 s of wall time (about 362 CPU-minutes each). The five function runs, about 27 CPU
minutes each, set the first half; the 60 half-select samples and the writability
searches fill the second. This is twice the 30-minute aim and inside the 2-hour limit.
