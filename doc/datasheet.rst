Fossa datasheet
===============

Fossa is a 64-word by 4-bit 8T SRAM macro on IHP SG13G2 sg13_lv devices, with a
16 by 16 array in 4-way column interleave and one shared bootstrapped write word line.
Its pulse code is set at start-up by the controller's search. The bit-cell array and
its cuts are drawn (layout/array.py), and the macro's benches simulate their extracted
netlists (capacitance only) with the schematics of the periphery, while
cells/wireload16.spice adds the resistance of the drawn lines and the capacitance of the
VWWL rail and the drivers' n-well, which are not drawn. Each figure below names its
source: "extracted" for such a run, "schematic" for an earlier run with the schematic
array and estimated wire loads, and "model" for model/fossa_model.py on its block
simulations.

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
included. When the pulse ends the rail drops first, and the line about 100 ps later (the
word-line block of the window bench at tt, extracted cut, ``make window``).

After RST_N rises the controller probes code 31 with a write and read of 0101 and
1010 at word 63 (row 15, group 3, which holds the far column), then bisects in five
probes for the smallest passing code and adds a margin of 3. A probe takes four
cycles: each read is registered at the falling edge that ends it, and the next probe's
code is formed from those registers while its first write waits for CLK rising. One
cycle after the last probe counts it, so READY rises 26 cycles after RST_N. FAIL rises
six cycles after RST_N if code 31 misses, and the user port is then still enabled at
code 31.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - CLK
     - in
     - 10 ns period, 50 % duty
   * - RST_N
     - in
     - the start-up search runs after it rises
   * - A[5:0]
     - in
     - A[5:2] row, A[1:0] column group
   * - D[3:0]
     - in
     - write data
   * - WE, RE
     - in
     - write or read, WE wins when both are high
   * - Q[3:0]
     - out
     - read data, held until the next read
   * - READY
     - out
     - search done, user port live
   * - FAIL
     - out
     - no code wrote the built-in word
   * - CODE[4:0]
     - out
     - pulse code in use
   * - VDD, VSS
     - supply
     - one supply, 1.08 to 1.32 V

Timing
------

The write pulse T_WL is the width of the far end of word line 15 through half the
supply. T_WL(0) and the step are from the word-line block of the window bench (signoff
sim of window_curves at each corner, ``make window``, extracted cut), T_WL(31) from the
booster bench and the read access from the read bench, both in the clean-clone CI run of
593ef80 (extracted cut).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.20 V 25 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.08 V -40 C
     - fs 1.08 V 85 C
   * - T_WL(0) (ps)
     - 316
     - 443
     - 260
     - 358
     - 436
   * - Mean step, codes 0 to 31 (ps)
     - 59.9
     - 77.4
     - 59.5
     - 60.9
     - 91.1
   * - T_WL(31) (ns)
     - 2.17
     - 2.83
     - 2.10
     - 2.24
     - 3.25
   * - Read access, CLK rising to Q at 50 % (ns)
     - 1.26
     - 2.05
     - 0.91
     - 1.64
     - 1.63

The read of 0 is the slow one at every corner (0.54 ns for a 1 at ss). The search takes
26 cycles from RST_N to READY, and every write event ends inside the high phase, since
T_WL(31) is at most 3.25 ns.

Figures
-------

Every row of the specification and the project's own rows, from the clean-clone CI run
of 6efe7ce (``.ci/run``, ``signoff run`` of both configurations), one column a corner.
A dash is a corner at which the row is not run. The worst figure of the CI run of
155bb4d, on the schematic array with estimated wire loads, is given for comparison.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt 1.20 V 25 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.08 V -40 C
     - fs 1.08 V 85 C
     - Source
   * - function_typ, function: bits missed (0), code set
     - 0, code 3
     - 0, code 3
     - 0, code 3
     - 0, code 3
     - 0, code 3
     - extracted array; schematic 0 bits, code 3
   * - function_row_share: bits missed (0, own row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - wwl_peak: WWL peak at code 31 (at most 1.5 V)
     - 1.326
     - 1.205
     - 1.450
     - 1.192
     - 1.209
     - extracted cut as the line load; schematic 1.428 at ff
   * - boost_code0: WWL above VDD at code 0 (at least 30 mV, own row)
     - 45.2
     - 55.5
     - 59.1
     - 51.1
     - 61.4
     - extracted cut as the line load, judged at every corner; schematic 68.4 at sf
   * - writability: smaller limit (at least 3.5 sigma, stretch 4.5)
     - 9.1
     - 9.0
     - 8.2
     - 8.7
     - 7.6
     - extracted cut; half1 binds at every corner; schematic 6.8 at fs
   * - k_half0, as a floor of its own limit (sigma)
     - 9.5
     - 9.4
     - 8.6
     - 9.1
     - 8.0
     - extracted cut
   * - Model writability at the searched code (sigma)
     - 9.10
     - 9.04
     - 8.16
     - 8.66
     - 7.64
     - model, block simulations on the extracted cut in the same run, anchored at k = 0
   * - Cell block's static half-select limit, half1 (sigma)
     - 9.02
     - 8.90
     - 8.14
     - 8.56
     - 7.56
     - one-cell block on the extracted cell, judged by no row
   * - model_agreement: model less transistors (at most 0.3 sigma)
     - 0.00
     - 0.04
     - 0.04
     - 0.04
     - 0.04
     - model against extracted cut
   * - model_boost: model's WWL above VDD at its code (at least 30 mV, own row)
     - \-
     - 107.3
     - \-
     - 95.1
     - \-
     - model, word-line block on the extracted cut
   * - half_select_mc: flips in 30 samples (0), least margin from mid-supply (V)
     - \-
     - \-
     - 0, 0.410
     - \-
     - 0, 0.338
     - extracted row cut, longest code; schematic 0.316 at fs
   * - read_access (at most 4 ns)
     - 1.26
     - 2.05
     - 0.91
     - 1.64
     - 1.63
     - extracted cut; schematic 1.76 at ss
   * - leakage (at most 2 nA a bit)
     - \-
     - \-
     - 3.19
     - \-
     - \-
     - extracted array, clock stopped low (818 nA), worst of three stopped states; missed, pending
   * - write_energy (at most 1 pJ a word)
     - 1.105
     - \-
     - \-
     - \-
     - \-
     - extracted array, code 3; missed, pending
   * - logic_bench, logic_reset (0 failures, 0 unknown bits)
     - 0, 0
     - \-
     - \-
     - \-
     - \-
     - RTL in Icarus, pass codes from the model
   * - flow_route (0), flow_slack_slow and flow_slack_fast (at least 0 ns)
     - 0; 0.0725 and 0.127 ns
     - \-
     - \-
     - \-
     - \-
     - stock ORFS flow, kit's slow and fast Liberty with a 5 % derate
   * - array_leakage, fossa_array (at most 2 nA a bit)
     - \-
     - \-
     - 1.69
     - \-
     - \-
     - extracted array alone, checkerboard, SIGNOFF PASS

The booster bench also prints the WWL just before the kick at code 31 (1.02 V at tt,
1.01 V at ss, 1.03 V at ff, 0.99 V at sf and 0.91 V at fs), the kick 39 (ff) to 137 ps
(ss) after the line's half-supply point, and the rail droop over T_WL(31) (6.9 mV at ff).
The planted faults are caught in the same CI run: long_kick_delay leaves -5.1, 14.3,
-14.4, 13.3 and -4.6 mV of boost at code 0 (tt, ss, ff, sf, fs), small_bootstrap_cap
leaves the model's word line 3.9 mV (sf) and 5.0 mV (ss) above VDD at its code, and
early_compare fails 380 checks of the logic bench.

Write window
------------

.. figure:: window_tcrit.png

   T_crit against k for the four cases at each corner, the model (lines) against the
   one-cell block simulation (points) at k = 0, 3.5, 4.5 and 8, with T_WL at the code
   the model predicts (``make window``, extracted critical cell, schematic periphery).

The model gives T_crit,write(k) for both data values and T_crit,half(k) for both stored
values (doc/write_window.rst). At every corner the nominal cell writes in 71 to 204 ps (the cell block of
``make window``, extracted critical cell),
so T_WL(0) exceeds it, c_min is 0 and the search sets code 3, the margin. The write limit
at code 3 is 9.97 sigma (sf) or more in the model, and the half-select limit binds.
It is nearly static in the pulse: at code 3 the model's limit lies within 0.11 sigma of
its limit under the whole code 31 pulse at every corner (window bench on the working
tree of 6efe7ce). The static limits of the cell block are 7.56 (fs) to 9.02 (tt) sigma
for a stored 0 and 8.08 to 9.56 for a stored 1, with column 15's driver data as each
half case writes it (CI run of 6efe7ce).

Waveforms and leakage
---------------------

.. figure:: wwl_code0_31.png

   The selected word line at its far end, the VWWL rail and the pulse generator's
   output in the code 0 and code 31 writes of the booster bench at ff_1p32V_85C and
   sf_1p08V_m40C (``make plots``, extracted cut as the line load).

.. figure:: read_waveform.png

   CLK and Q3 in a read of 0 and a read of 1 from the critical cell at ss_1p08V_m40C
   (``make plots``, read bench, extracted cut).

.. figure:: leakage_by_block.png

   Idle current by block with the clock stopped low at ff_1p32V_85C, 810 nA in all
   (``make plots``, budget bench, extracted array; doc/budget.rst).

The three plots were made on the tree of 860630d, before the drivers' n-well estimate
moved into cells/wireload16.spice. The booster bench carried the same estimate itself,
so its waveforms are unchanged, the read path does not touch VWWL, and the idle current
moves by 0.04 nA.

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
