Write pulse against the critical pulse
======================================

The search sets the code to c_min + 3, where c_min is the shortest code at which the
critical word writes and reads back. It only measures the write window when the cell's
critical pulse lies above the shortest pulse, T_WL(0). Below it, c_min is 0 at every
corner and the code in use is the margin alone.

Runs
----

The figures of this section and the next are from the schematic.

- T_WL(code) is the width of word line 15 at its far end through half of VDD, from
  ``signoff sim signoff/fossa.toml pulse_gen --corner CORNER`` (benches/pulse_gen.sp,
  the pulse generator, booster and all sixteen word-line drivers on one row of cells).
- T_crit is the shortest word-line width, measured the same way at the cell, that writes
  a nominal cell both ways, from ``signoff sim signoff/fossa.toml cell_write --corner
  CORNER`` (benches/cell_write.sp). The rail is held at VDD, so the pulse carries no
  boost and the figure is an upper bound. In the macro the kick lands about 80 ps into
  every pulse (82.7 mV above VDD at code 0 in the booster bench at sf). Widths are tried on a 10 ps
  grid at the source, about 15 ps at the word line, and the table gives the first width
  that wrote and the last that did not.
- The code is the one that the search in ``signoff sim signoff/fossa.toml writability``
  set on the cut at that corner.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - T_WL(0) (ps)
     - T_WL(1) (ps)
     - T_WL(3) (ps)
     - Step, codes 0 to 4 (ps)
     - T_crit, wrote / did not (ps)
     - Code set
   * - ss_1p08V_m40C
     - 483
     - 565
     - 727
     - 77 to 85
     - 133 / 117
     - 3
   * - sf_1p08V_m40C
     - 384
     - 450
     - 579
     - 62 to 68
     - 111 / 95
     - 3
   * - tt_1p20V_25C
     - 337
     - 400
     - 522
     - 58 to 64
     - 74 / 50
     - 3
   * - ff_1p32V_85C
     - 274
     - 334
     - 453
     - 58 to 62
     - 55 / none
     - 3
   * - fs_1p08V_85C
     - 467
     - 561
     - 748
     - 89 to 97
     - 87 / 64
     - 3

At ff the shortest width in the sweep that gave a word-line pulse already wrote, so the
critical pulse there is 55 ps or less. The code at ss, sf and fs comes from the writability
runs, at tt from the function run, and at ff from the CI run of 013af65. The write of 0 is the shorter one at sf (95 ps
against 111 ps), and both data values agree at the other corners.

The leaner cell did not move the search off code 0. Even unboosted, a nominal cell writes
within 29 % of T_WL(0) at the slow corners and within 22 % at the others, so c_min stays 0
and the window is not measured.

Why sizing does not close the gap
---------------------------------

We swept the cell on its own outside the benches, with one cell on its row and column
loads and the rail held at 1.03 V, the code 31 level before the kick at ss. The sweep
used 0.20 um pull-downs and L = 0.20 um pull-ups, close to the final cell. With a
0.15 um access device and the word line held up, the 1-side node falls through mid-supply about
80 ps after the word line does and the other node about 50 ps after that (ss, 1.08 V,
-40 C). The pull-ups hardly take part, because twice their strength added about 20 ps.
The access device does not help much either:

- Access L of 0.13, 0.25, 0.35 and 0.5 um at W = 0.15 um gave 144, 150, 163 and 196 ps.
- sg13_lv NMOS off current rises with L (0.53 nA at 0.13 um, 5.5 nA at 0.5 um, W = 0.15
  um, ff and 85 C), so a long access device would cost about 1.4 uA of array leakage.

A critical pulse three to four times longer would need the net write current to fall
close to zero, which is the static write limit, and writability in sigma would collapse
with it. The gap has to be closed from the pulse side instead, with a T_WL(0) below about
117 ps at ss (483 ps today) and the code 0 kick still inside it. That is a change to the
pulse generator and the booster, not to the cell.

Window model
------------

model/fossa_model.py gives the critical pulse of each case against the skew k. It is a
charge balance of the cell's two nodes and its two write bit lines. The currents come
from DC tables of the critical cell's own extracted devices, of the column's precharge
(its keeper) and of its write driver, and the node and line capacitances from a small-
signal probe, all simulated at the corner. The word line follows the far-end waveform of
the code 31 write in the word-line block (pulse generator, booster, sixteen drivers and
the extracted cut's lines, every column's precharge and write driver), cut to the width
under test with the measured falling edge moved. In the cell block that waveform is
replayed by a source through the drawn line's 35.8 ohm. Each device's skew is an offset on its
gate, as in the writability bench.

The charge balance alone sets only the slope in k. Two figures of a one-cell block
simulation at the corner (the critical cell as drawn, with its extracted capacitors, its
lines, the column's precharge and write driver and the fifteen other access devices of
the column) anchor it:

- T_crit,write(0) for each data value, and the model's write pulse is the charge
  balance's scaled by their ratio;
- the half-select limit under the whole code 31 pulse for each stored value, the static
  limit, and the model's half-select curve is the charge balance's moved in k by their
  difference.

T_WL(code) is linear in the code between the block's code 0 and code 31 pulses, and
c_min is the first code whose pulse reaches the larger T_crit,write(0). Writability is
the smallest of the four limits at T_WL(code). The writability bench runs the same
block simulations and model at the code its search set, and prints model_error_sigma.

Curves
------

``make window`` runs benches/window.py with ``--curves`` at the five corners (signoff sim
of window_curves, 2.1 to 2.6 minutes of one core a corner, on the tree of 593ef80) and
model/window_report.py, which writes doc/window_curves.csv,
doc/window_tcrit.png and model/fossa_model_codes.svh, the logic bench's pass codes. The
cell block's T_crit was simulated at k = 0, 3.5, 4.5 and 8 for each case. All figures
are from the extracted critical cell and cut with the periphery's schematics.

.. list-table:: Model against the cell block, T_crit,write1 (ps)
   :header-rows: 1

   * - Corner
     - k = 0
     - k = 3.5
     - k = 4.5
     - k = 8
   * - tt_1p20V_25C
     - 114.1 / 114.1
     - 155.1 / 153.0
     - 168.3 / 165.5
     - 223.5 / 218.7
   * - ss_1p08V_m40C
     - 203.1 / 204.1
     - 281.6 / 280.3
     - 310.2 / 308.0
     - 478.2 / 481.4
   * - ff_1p32V_85C
     - 73.1 / 72.9
     - 101.3 / 98.8
     - 110.2 / 106.8
     - 144.7 / 138.8
   * - sf_1p08V_m40C
     - 171.0 / 171.3
     - 235.7 / 234.2
     - 259.0 / 257.2
     - 401.9 / 404.8
   * - fs_1p08V_85C
     - 126.8 / 126.9
     - 181.4 / 178.2
     - 199.2 / 194.8
     - 272.8 / 265.1

Each cell gives the model, then the cell block. The write of 0 agrees the same way,
within 0.4 % at k = 0, 2.8 % at k = 4.5 and 3.5 % at k = 8 (doc/window_curves.csv).
At k = 8 the charge balance is 2 to 4 % slow at the warm corners and under 1 % fast at
the cold ones.

No half-selected cell flips within T_WL(31) up to k = 8 in either the model or the cell
block, except at fs, where the cell holding 0 flips at k = 8 with a 340 ps pulse in the
block and a 294 ps pulse in the model. Just past its static limit the half-select curve starts
at 350 ps (fs) to 860 ps (ss, a stored 1) and falls about 200 ps a sigma at fs near
k = 8, so the 46 ps between model and block there is about 0.2 sigma of k. The static limits of the block (half1, half0) are 9.02 and 9.92 sigma
at tt, 8.90 and 9.48 at ss, 8.14 and 9.34 at ff, 8.56 and 9.12 at sf and 7.56 and 8.46
at fs.

.. list-table:: Model at the code it predicts
   :header-rows: 1

   * - Corner
     - T_WL(0) (ps)
     - Step (ps)
     - c_min
     - Code
     - Boost at the code (mV)
     - Writability (sigma)
   * - tt_1p20V_25C
     - 316.1
     - 59.9
     - 0
     - 3
     - 104.9
     - 9.02, half1
   * - ss_1p08V_m40C
     - 443.2
     - 77.4
     - 0
     - 3
     - 107.3
     - 8.94, half1
   * - ff_1p32V_85C
     - 259.8
     - 59.5
     - 0
     - 3
     - 107.5
     - 8.12, half1
   * - sf_1p08V_m40C
     - 358.2
     - 60.9
     - 0
     - 3
     - 95.1
     - 8.59, half1
   * - fs_1p08V_85C
     - 435.7
     - 91.1
     - 0
     - 3
     - 110.1
     - 7.56, half1

The model's c_min is 0 at every corner, as the search finds, so the logic bench runs its
pass-code cases at 0 for each corner besides its range-end cases. T_WL(3) from the
linear code model is 496 ps at tt, 18 ps shorter than the 514 ps pulse measured on the
cut in the skew trials of the writability bench (tt, CI run of 860630d, extracted cut,
before the n-well estimate moved into the wire loads), because the steps near code 0
are longer than the average over the range. At code 3 the half-select limit is nearly
static in both, so the difference does not reach the figure.
