Fossa datasheet
===============

Fossa is a 64-word by 4-bit 8T SRAM macro on IHP SG13G2 sg13_lv devices, with a
16 by 16 array in 4-way column interleave and one shared bootstrapped write word line.
Its pulse code is set at start-up by the controller's search. The bit-cell array is
drawn (layout/array.py), but the macro's benches still simulate the schematic array with
the estimated wire loads of cells/wireload16.spice. Every figure here is from the
schematic, run by ``signoff sim signoff/fossa.toml BENCH --corner CORNER``, unless it is
marked as extracted or another run is named.

Operation
---------

The macro samples A, D, WE, RE and PW at CLK rising and runs the access in the high
phase. While CLK is low the bit lines precharge, VWWL is held at VDD, the pulse
generator resets and the input latches are open. fossa_ctrl drives the macro from CLK
falling, so a request registered at falling edge k has its Q before falling edge k + 1.

In a write the pulse generator discharges one node at a set current from VDD. PW selects
a binary-weighted bank of cap_cmim capacitors on that node, and the pulse ends when the
node crosses half the supply, so each code adds about 60 ps at tt. The booster releases
the VWWL precharge and kicks its capacitor two gates after the pulse starts, so every
write is boosted, code 0 included.

After RST_N rises the controller probes code 31 with a write and read of 0101 and
1010 at word 63 (row 15, group 3, which holds the far column), then bisects in five
probes for the smallest passing code and adds a margin of 3. A probe takes four
cycles: each read is registered at the falling edge that ends it, and the next probe's
code is formed from those registers while its first write waits for CLK rising. One
cycle after the last probe counts it, so READY rises 26 cycles after RST_N. FAIL rises
six cycles after RST_N if code 31 misses, and the user port is then still enabled at
code 31.

Figures
-------

The figures below come from the clean-clone CI run of dd9f449 (schematic, estimated wire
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
     - 0.92
     - 1.52
     - 0.66
     - 1.19
     - 1.17
   * - WWL peak at code 31 (V)
     - 1.298
     - 1.166
     - 1.431
     - 1.162
     - 1.178
   * - WWL before the kick at code 31 (V)
     - 1.111
     - 1.035
     - 1.184
     - 1.032
     - 0.996
   * - WWL peak above VDD at code 0 (mV)
     - 96
     - 75
     - 112
     - 70
     - 100
   * - VWWL droop over the pulse (mV)
     - 2.6
     - 1.0
     - 7.1
     - 1.5
     - 3.4
   * - T_WL(31) (ns)
     - 2.19
     - 2.87
     - 2.12
     - 2.26
     - 3.28
   * - Writability, smaller limit (sigma)
     - 13.3
     - 12.3
     - 12.1
     - 11.7
     - 11.2

Write energy is 1.33 pJ a word at tt (limit 1 pJ) and idle leakage 5.72 nA a bit at
ff_1p32V_85C (limit 2 nA), both from supply current in a transient of the whole macro.
In the half-select run (30 samples each at fs and ff, longest code) no cell flipped, and
the half-selected cells stayed 0.383 V (fs) and 0.448 V (ff) or more from mid-supply.

Code across extremes
--------------------

The code is found once, at start-up, and must still write when the die has since moved to
the other end of supply and temperature. We ran the writability bench on ss and sf dies at
1.32 V and 85 C (``signoff sim signoff/fossa.toml writability --corner CORNER --at
vdd=1.32 --at temp=85``, schematic). Its search set code 3 on both, the same code that the
CI run of dd9f449 found at 1.08 V and -40 C. Both directions therefore reduce to runs that
exist:

.. list-table::
   :header-rows: 1

   * - Process
     - Searched at
     - Written at
     - Code
     - Writability (sigma)
   * - ss
     - 1.32 V, 85 C
     - 1.08 V, -40 C
     - 3
     - 12.3 (CI run)
   * - ss
     - 1.08 V, -40 C
     - 1.32 V, 85 C
     - 3
     - 14.3
   * - sf
     - 1.32 V, 85 C
     - 1.08 V, -40 C
     - 3
     - 11.7 (CI run)
   * - sf
     - 1.08 V, -40 C
     - 1.32 V, 85 C
     - 3
     - 13.8

The half-select limit sets the hot figures (k_half 14.3 at ss and 13.8 at sf). The
margin M stays at 3. The search lands on code 0 under every condition run so far, so the
code in use is M itself, and at code 3 every one of these runs holds more than 11 sigma.

Array layout
------------

The array is drawn by layout/array.py with gdstk under the kit's ordinary logic rules.
The cell is drawn once and stepped 16 by 16, mirrored in x and y so that neighbours share
edge contacts, word-line poly pads and wells. Metal1 wires the cell, Metal2 carries WBL,
RBL, WBLB and VDD up each column, and Metal3 carries WWL, RWL and VSS along each row.
Substrate-tie columns sit at both edges and between columns 7 and 8. N-well tie rows,
each with a VDD strap, sit below row 0 and above row 15.

.. figure:: bitcell8t_layout.png

   The bit cell as drawn (written by ``make layout-plot`` with doc/plot_layout.py).

The figures below come from ``signoff run signoff/fossa_array.toml`` and
``signoff sim signoff/fossa_array.toml array_leakage --corner ff_1p32V_85C`` on the
extracted array (capacitance only), and from ``make layout-check``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell pitch
     - 4.18 by 1.45 um (6.06 um2)
   * - Array with ties
     - 69.58 by 25.2 um (1,753 um2, 6.85 um2 a bit)
   * - DRC (kit deck), LVS (Magic and netgen)
     - no violation, 2,048 devices and 82 ports matched
   * - Extracted wiring capacitance, whole array
     - 1,305 fF
   * - WWL, RWL (one line, wiring only)
     - 33 fF, 37 fF
   * - WBL, WBLB, RBL (one line, wiring only)
     - 8.4 fF, 5.8 fF, 8.4 fF
   * - Farthest N+ from a substrate tie (LU.b, own measure)
     - 16.67 um (limit 20 um)
   * - Array leakage at ff_1p32V_85C, checkerboard
     - 2.34 nA a bit (limit 2 nA), 57 % through the vdd pin

The word lines carry about 3.6 times the 9 fF that cells/wireload16.spice estimates, so
the macro's booster and word-line figures will move once its benches take the extracted
array.

Limits that are not met are listed, with their best figure, in signoff/pending.
