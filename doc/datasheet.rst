Fossa datasheet
===============

Fossa is a 64-word by 4-bit 8T SRAM macro on IHP SG13G2 sg13_lv devices, with a
16 by 16 array in 4-way column interleave and one shared bootstrapped write word line.
Its pulse code is set at start-up by the controller's search. The bit-cell array and
its cut are drawn (layout/array.py), and the macro's benches simulate their extracted
netlists (capacitance only) with the schematics of the periphery, while
cells/wireload16.spice adds the resistance of the drawn lines and the capacitance of the
VWWL rail, which is not drawn. A figure marked "extracted array" comes from such a run;
one marked "schematic" comes from an earlier run with the schematic array and estimated
wire loads, named with it.

Operation
---------

The macro samples A, D, WE, RE and PW at CLK rising and runs the access in the high
phase. While CLK is low the bit lines precharge, VWWL is held at VDD, the pulse
generator resets and the input latches are open. fossa_ctrl drives the macro from CLK
falling, so a request registered at falling edge k has its Q before falling edge k + 1.

In a write the pulse generator discharges one node at a set current from VDD. PW selects
a binary-weighted bank of cap_cmim capacitors on that node, and the pulse ends when the
node crosses half the supply, so each code adds about 60 ps at tt. The booster releases
the VWWL precharge and kicks its capacitor four gates after the pulse starts, when the
extracted word line has charged to 0.8 to 0.95 of VDD, so every write is boosted, code 0
included.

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

The figures below come from the clean-clone CI run of cc332d4, one column a corner: the
extracted array (function, wwl and boost), the extracted cut (writability, read) and the
extracted row cut (half-select), each with the periphery's schematics. The last column
gives the worst figure of the CI run of 155bb4d, on the schematic array with estimated
wire loads, before the booster was resized for the extracted word line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.20 V 25 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.08 V -40 C
     - fs 1.08 V 85 C
     - Schematic, 155bb4d
   * - Code set by the search
     - 3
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
     - 0
   * - Read access (ns)
     - 1.26
     - 2.05
     - 0.91
     - 1.64
     - 1.63
     - 1.76 at ss
   * - WWL peak at code 31 (V)
     - 1.326
     - 1.205
     - 1.450
     - 1.192
     - 1.209
     - 1.428 at ff
   * - WWL before the kick at code 31 (V)
     - 1.022
     - 1.013
     - 1.029
     - 0.993
     - 0.907
     - 0.974 at fs
   * - WWL peak above VDD at code 0 (mV)
     - 45
     - 55
     - 59
     - 51
     - 61
     - 68 at sf
   * - Kick after the WWL's half-supply point at code 0 (ps)
     - 69
     - 137
     - 39
     - 98
     - 87
     - not printed then
   * - VWWL droop over the pulse (mV)
     - 2.5
     - 1.8
     - 6.9
     - 1.6
     - 3.7
     - 5.9 at ff
   * - T_WL(31) (ns)
     - 2.17
     - 2.83
     - 2.10
     - 2.24
     - 3.25
     - 3.28 at fs
   * - Writability, smaller limit (sigma)
     - 9.1
     - 8.9
     - 8.2
     - 8.6
     - 7.6
     - 6.8 at fs

In every writability run the half-select limit binds (k_half1 as printed above, k_half0
9.7, 9.7, 8.3, 8.9 and 8.3 sigma), and the write cases passed at the same skew, a floor of
their own limits. Write energy is 1.105 pJ a word at tt at code 3, the code that the
search sets (limit 1 pJ), and the idle leakage is 3.19 nA a bit at ff_1p32V_85C with the
clock stopped low (818 nA), the worst of three stopped states (limit 2 nA), both from
supply current in transients of the whole macro with the extracted array. In the
half-select run on the extracted row cut (30 samples each at fs and ff, longest code) no
cell flipped, and the half-selected cells stayed 0.334 V (fs) and 0.406 V (ff) or more
from mid-supply (0.316 V and 0.382 V on the schematic in the CI run of 155bb4d).

Code across extremes
--------------------

The code is found once, at start-up, and must still write when the die has since moved to
the other end of supply and temperature. We ran the writability bench on ss and sf dies at
1.32 V and 85 C (``signoff sim signoff/fossa.toml writability --corner CORNER --at
vdd=1.32 --at temp=85``, schematic). Its search set code 3 on both, the same code that the
CI run of dd9f449 found at 1.08 V and -40 C with the first bit cell. Both directions therefore reduce to runs that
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
These runs had the first bit cell and have not been repeated on the leaner one.

Bit cell
--------

The cell is a 6T write core with a two-device read stack on QB and RWL. Every device is
a single sg13_lv instance. The cell spends part of the writability margin of the first
cut on leakage: the access devices are at minimum width, the pull-downs are narrower and
the pull-ups longer.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Reason
   * - Pull-up (xpul, xpur)
     - 0.15 / 0.30
     - PMOS off current falls with L
   * - Pull-down (xpdl, xpdr)
     - 0.25 / 0.13
     - 1.67 times the access width, for the half-selected cell
   * - Access (xpgl, xpgr)
     - 0.15 / 0.13
     - NMOS off current rises with L, so minimum L
   * - Read stack (xrd, xra)
     - 0.20 / 0.13
     - the width at which a minimum-length NMOS leaks least

The off currents behind these choices were taken at ff_1p32V_85C with the device alone
(drain at 1.32 V, gate off). At W = 0.15 um a minimum-length NMOS leaks 0.53 nA, at
0.20 um 0.43 nA and at 0.30 um 0.53 nA again, and at L = 0.5 um it leaks 5.5 nA. A
0.15 um PMOS leaks 0.71 nA at L = 0.13 um, 0.43 nA at 0.20 um and 0.24 nA at 0.30 um.

The figures below are from the cell in this section, on the schematic with the estimated
wire loads. Each comes from ``signoff sim signoff/fossa.toml BENCH`` with the bench named,
run before the third-attempt periphery and the RBL keepers were merged. The Figures
section above gives the CI run of the merged design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Critical write pulse, nominal cell, rail at VDD
     - 133 ps at ss, 111 ps at sf, 74 ps at tt (doc/write_window.rst)
     - cell_write
   * - Code set by the search
     - 3 (c_min 0) at ss, sf and fs
     - writability
   * - Writability, smaller limit (sigma)
     - 8.5 at ss, 8.1 at sf, 6.7 at fs (k_half sets all three; k_write 11.3, 11.2 and 12.8; first cell 11.2 at fs)
     - writability
   * - Half-select flips, margin from mid-supply
     - 0 flips in 30 samples at fs and 30 at ff; at least 0.318 V (fs) and 0.380 V (ff) (first cell 0.383 V and 0.448 V)
     - ``signoff run signoff/fossa.toml --only =spec --items=half_select_mc``
   * - Read access
     - 1.55 ns at ss_1p08V_m40C (first cell 1.52 ns)
     - read
   * - Boost at code 0, WWL peak at code 31
     - 82.7 mV above VDD, 1.172 V, at sf_1p08V_m40C (first cell 70 mV, 1.162 V)
     - booster
   * - Pattern bits missed, code set
     - 0 bits, code 3, at tt_1p20V_25C
     - function
   * - Write energy (bench writes at code 16)
     - 1.22 pJ a word at tt_1p20V_25C (first cell 1.33 pJ, limit 1 pJ)
     - write_energy
   * - Macro idle leakage
     - 5.10 nA a bit, 1.31 uA in all, at ff_1p32V_85C (first cell 5.72 nA, limit 2 nA)
     - leakage

The search still lands on code 0, so the code in use is the margin alone.
doc/write_window.rst sets T_WL(code) against the cell's critical pulse at each corner.

Array layout
------------

The array is drawn by layout/array.py with gdstk under the kit's ordinary logic rules.
The cell is drawn once and stepped 16 by 16, mirrored in x and y so that neighbours share
edge contacts, word-line poly pads and wells. Metal1 wires the cell, Metal2 carries WBL,
RBL, WBLB and VDD up each column, and Metal3 carries WWL, RWL and VSS along each row.
Substrate-tie columns sit at both edges and between columns 7 and 8. N-well tie rows,
each with a VDD strap, sit below row 0 and above row 15.

The two cuts are drawn by the same script from the same geometry. In array_cut row 15
and column 15 hold whole cells, in array_row (the half-select bench's) row 15 alone, and
every other place holds the load cell, which is the cell less its pull-ups, pull-downs
and read drive. Where a gate is taken away its diffusion
joins the nodes it separated, so the load cell holds Q on VSS and QB on VDD, and only
its two write access devices and its read access device stay. Every line of a cut
runs its full length past the same shapes as in the array, so its wiring capacitance is
the array's.

.. figure:: bitcell8t_layout.png

   The bit cell as drawn (written by ``make layout-plot`` with doc/plot_layout.py).

.. figure:: array16x16_layout.png

   The 16 by 16 array with its tie columns and tie rows (``make layout-plot``).

The figures below come from ``signoff run signoff/fossa_array.toml`` and
``signoff sim signoff/fossa_array.toml array_leakage --corner ff_1p32V_85C`` on the
extracted array (capacitance only), and from ``make layout-check``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell pitch
     - 4.18 by 1.50 um (6.27 um2)
   * - Array with ties
     - 69.58 by 26.0 um (1,809 um2, 7.07 um2 a bit)
   * - DRC (kit deck), LVS (Magic and netgen)
     - no violation; array 2,048 devices, array_cut 923 and array_row 848, 82 ports each, matched
   * - Extracted wiring capacitance, whole array, array_cut, array_row
     - 1,288 fF, 1,144 fF, 1,134 fF
   * - WWL, RWL (one line, wiring only)
     - 34 fF, 35 fF
   * - WBL, WBLB, RBL (one line, wiring only)
     - 8.7 fF, 5.8 fF, 8.7 fF
   * - Farthest N+ from a substrate tie (LU.b, own measure)
     - 16.67 um (limit 20 um)
   * - Array leakage at ff_1p32V_85C, checkerboard
     - 1.69 nA a bit, 432 nA in all (limit 2 nA a bit), 45 % through the vdd pin; the first cell gave 2.34 nA a bit

The word lines carry about 3.7 times the 9 fF that cells/wireload16.spice had
estimated (33.3 fF for wwl15 in the extracted cut, the sum of its C elements). With the macro's benches on the extracted array the booster lost its boost
and was resized (doc/failures.rst, Booster lost its boost on the extracted word line).

Limits that are not met are listed, with their best figure, in signoff/pending.
