Fossa datasheet
===============

Fossa is a 64-word by 4-bit 8T SRAM macro on IHP SG13G2 sg13_lv devices, with a
16 by 16 array in 4-way column interleave and one shared bootstrapped write word line.
Its pulse code is set at start-up by the controller's search. Nothing is drawn yet, so
every figure here is from the schematic with the estimated wire loads of
cells/wireload16.spice, run by ``signoff sim signoff/fossa.toml BENCH --corner CORNER``
unless another run is named.

Operation
---------

The macro samples A, D, WE, RE and PW at CLK rising and runs the access in the high
phase. While CLK is low the bit lines precharge, VWWL is held at VDD, the pulse
generator resets and the input latches are open. fossa_ctrl drives the macro from CLK
falling, so a request registered at falling edge k has its Q before falling edge k + 1.

After RST_N rises the controller probes code 31 with a write and read of 0101 and
1010 at word 63 (row 15, group 3, which holds the far column), then bisects in five
probes for the smallest passing code and adds a margin of 3. READY rises after 31
cycles. FAIL rises if code 31 misses, and the user port is then still enabled at
code 31.

Figures
-------

The figures below come from the CI run of the first cut (schematic, estimated wire
loads), one column a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.20 V 25 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.08 V -40 C
     - fs 1.08 V 85 C
   * - Code set by the search
     - 3
     - 3
     - 3
     - 3
     - 3
   * - Pattern bits missed
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access (ns)
     - 0.89
     - 1.48
     - 0.63
     - 1.17
     - 1.15
   * - WWL peak at code 31 (V)
     - 1.296
     - 1.160
     - 1.433
     - 1.161
     - 1.172
   * - WWL before the kick (V)
     - 1.216
     - 1.094
     - 1.339
     - 1.096
     - 1.094
   * - VWWL droop over the pulse (mV)
     - 3.2
     - 2.3
     - 6.5
     - 2.8
     - 4.3
   * - T_WL(31) (ns)
     - 2.19
     - 2.91
     - 1.82
     - 2.48
     - 2.88
   * - Writability, smaller limit (sigma)
     - 12.8 or more
     - no figure (doc/failures.rst)
     - 12.4
     - 8.4
     - 11.2

Write energy is 1.89 pJ a word at tt (limit 1 pJ) and idle leakage 7.43 nA a bit at
ff_1p32V_85C (limit 2 nA), both from supply current in a transient of the whole macro.

Limits that are not met are listed, with their best figure, in signoff/pending.
