Design review
=============

The plan was reviewed before design work by reading it against the specification,
working concrete cases through it. A second reading added cases 10 to 13. Each row
names the run or test that covers it and whether that exists yet.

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
     - function at ss and ff (exists); the bridge-delay step run (not yet)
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
     - booster bench (exists); model_agreement (model not built)
   * - 5
     - The fast corner took the MIM corner with the least boost.
     - costs margin
     - ff and fs take the largest MIM, ss and sf the smallest; opposite MIM
       corners are crossings.
     - wwl_peak at ff (exists); crossing runs (not yet)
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
     - model_agreement (model not built)
   * - 10
     - The code is set once at start-up. A die that leaves reset hot at high
       supply and then cools to -40 C at 1.08 V writes with a code that was right
       for the other extreme.
     - blocks
     - M is to be chosen so that a code found at any allowed supply and
       temperature still gives the required writability at any other on the same
       die, with writability runs that take the code found at the opposite
       extreme.
     - writability with a foreign code (not yet, listed in signoff/pending)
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
     - The skew search simulates both ends of its bracket (0 and 8 sigma) before
       bisecting, so no estimate bounds the result.
     - writability (exists)
   * - 13
     - The 8T cell is asymmetric (the read stack loads QB), yet the write and
       half-select limits named no data value, so the easier value could stand for
       both.
     - blocks
     - k_w and k_h are the smaller limit over both values, with the skew
       directions mirrored for each.
     - writability, k_write0, k_write1, k_half0, k_half1 (exists)
