Write pulse against the critical pulse
======================================

The search sets the code to c_min + 3, where c_min is the shortest code at which the
critical word writes and reads back. It only measures the write window when the cell's
critical pulse lies above the shortest pulse, T_WL(0). Below it, c_min is 0 at every
corner and the code in use is the margin alone.

Runs
----

All figures here are from the schematic.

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
