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

Write driver of the half-selected column
----------------------------------------

In a half case the written word goes to group 0 of row 15, so column 15 (bit 3 of group
3) is half-selected. Its write driver is tri-stated, because cwe3 is low, but its data
input D3 still follows bit 3 of the written word. The inner device of the pull-down pair
that D3 turns on therefore joins its series node to one write bit line. With D3 = 0, xnw
is on and mw hangs on WBL15. With D3 = 1, xnb is on and mb hangs on WBLB15. The
precharge fills that node through the inner device to about one threshold below its
gate, 0.82 V at fs_1p08V_85C and 1.07 V at ff_1p32V_85C. The other series node is cut
off at both ends and floats at a level left by earlier cycles.

The cell holding 0 (half1) is disturbed from WBL, and the cell holding 1 (half0) from
WBLB. We swept D3 in both cases to find which state binds.

Runs
~~~~

All figures of this section come from the writability bench on the extracted cut with
the periphery's schematics, on the tree of 839bcf7. For these runs a working copy of
benches/writability.py, not committed, was narrowed to one half case, so that the
bisection resolves that case's own limit to 0.1 sigma. The case and D3 were set from the
environment (FOSSA_HALF_CASE, FOSSA_HALF_D3), and the copy also saved the nodes of
column 15 over the whole run (waves.txt). Only bit 3 of the word was changed, and the
written group stayed 0. The search was skipped with ``--code 3``, the code that it sets
at every corner, and the window model was not run. Each run was ::

    signoff sim signoff/fossa.toml writability --corner CORNER --out build/halfdriver/RUN

and its run folder is build/halfdriver/RUN/spec/writability/CORNER. Only fs_1p08V_85C
and ff_1p32V_85C were run.

.. list-table:: Half-select limit against the data input of column 15 (code 3)
   :header-rows: 1

   * - Case
     - Word (D3)
     - Corner
     - k limit (sigma)
     - Run
   * - half1
     - 0x5 (0)
     - fs_1p08V_85C
     - 7.6
     - half1_d3_0_fs
   * - half1
     - 0xD (1)
     - fs_1p08V_85C
     - 7.9
     - half1_d3_1_fs
   * - half1
     - 0x5 (0)
     - ff_1p32V_85C
     - 8.2
     - half1_d3_0_ff
   * - half1
     - 0xD (1)
     - ff_1p32V_85C
     - 8.6
     - half1_d3_1_ff
   * - half0
     - 0x2 (0)
     - fs_1p08V_85C
     - 9.0
     - half0_d3_0_fs
   * - half0
     - 0xA (1)
     - fs_1p08V_85C
     - 8.6
     - half0_d3_1_fs
   * - half0
     - 0x2 (0)
     - ff_1p32V_85C
     - 10.0
     - half0_d3_0_ff
   * - half0
     - 0xA (1)
     - ff_1p32V_85C
     - 9.4
     - half0_d3_1_ff

With the bench's own words, 0x5 for half1 and 0xA for half0, half1 gives 7.6 sigma at fs
and 8.2 at ff, as in the CI run of 839bcf7. A whole bench run resolves only the
binding case and prints half0 as a floor of its limit, so half0 is compared here only
between these single-case runs.

Mechanism
~~~~~~~~~

The bisections of both D3 values try the same k in the same cycle, so we compared the
two runs trial by trial. Times are from word line 15 crossing half of VDD. The pulse is
722 ps wide at fs and 444 ps at ff.

- At first the two states run together. The disturbing line stands within 2 mV at the
  rise, and the inner device carries under 0.06 uA until the line is 0.35 V below its
  gate, so there is no charge sharing at the start of the pulse.
- About 0.45 V below the gate, near 0.6 V at fs and 0.80 to 0.86 V at ff, the inner
  device passes 1 uA and the precharged node empties into the line. At fs this starts
  190 ps into the pulse in half1 and 140 ps in half0, and at ff after 90 to 105 ps and
  73 ps. The node gives 0.9 to 2.3 fC before the word line falls, 2.1 to 2.6 fF over its
  swing, with a peak current of 8 to 24 uA.
- That charge arrives while the disturbed node is near its peak and the cell is still
  deciding. The line then stands higher and keeps feeding the disturbed node through
  the access device.
- The keeper plays no part on the disturbing line. Its device there has its gate on the
  other line, which stays high, and carries under 0.2 nA at fs and under 15 nA at ff.
  Its partner holds the other line, with 1.2 to 2.6 uA at fs in either state.

.. list-table:: Trials at the same k, fs_1p08V_85C
   :header-rows: 1

   * - Case, k
     - D3
     - Trial
     - Inner node before, charge given
     - Disturbing line at 300 ps
     - Peak of the disturbed node
   * - half1, 7.6
     - 0
     - held
     - mw 0.821 V, 1.49 fC
     - WBL 0.420 V
     - Q 0.340 V at 262 ps
   * - half1, 7.6
     - 1
     - held
     - none on WBL
     - WBL 0.369 V
     - Q 0.330 V at 221 ps
   * - half1, 7.8
     - 0
     - flipped
     - mw 0.821 V, 0.90 fC
     - WBL 0.439 V
     - Q rises through
   * - half1, 7.8
     - 1
     - held
     - none on WBL
     - WBL 0.389 V
     - Q 0.346 V at 243 ps
   * - half0, 8.0
     - 0
     - held
     - none on WBLB
     - WBLB 0.186 V
     - QB 0.285 V at 161 ps
   * - half0, 8.0
     - 1
     - held
     - mb 0.819 V, 1.79 fC
     - WBLB 0.276 V
     - QB 0.294 V at 197 ps
   * - half0, 8.8
     - 0
     - held
     - none on WBLB
     - WBLB 0.268 V
     - QB 0.327 V at 178 ps
   * - half0, 8.8
     - 1
     - flipped
     - mb 0.821 V, 1.02 fC
     - WBLB 0.376 V
     - QB rises through

Near the limit the inner node holds the disturbing line higher at 300 ps, by 50 mV in
half1 and by 90 to 110 mV in half0, and the disturbed node peaks about 10 mV higher. At ff
the node starts from 1.07 V and gives more charge, 2.1 fC in half1 at k = 8.0, where WBL
stands 110 mV higher at 250 ps (0.384 V against 0.274 V) and Q peaks at 0.379 V against
0.366 V. At k = 8.4 the cell flips with D3 = 0 and holds with D3 = 1 (Q peak 0.392 V at
141 ps). In half0 at ff the cell flips at k = 9.6 with D3 = 1 and holds with D3 = 0.

Half0 loses more than half1, 0.4 against 0.3 sigma at fs and 0.6 against 0.4 at ff. Its
disturbing line falls faster, so the inner node joins earlier (140 ps against 190 ps at
fs) and holds the line up by more.

Worse state of each case
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Worse D3
     - Word
     - Reason
   * - half1
     - 0
     - 0x5
     - mw hangs on WBL, the line that disturbs Q, and returns its charge to it mid-pulse
   * - half0
     - 1
     - 0xA
     - mb hangs on WBLB, the line that disturbs QB, and returns its charge to it mid-pulse

The worse state is the one that puts the precharged inner node on the disturbing line,
and the bench's words already take it in both cases, so the writability figure is not
optimistic on this count. The other state is 0.3 to 0.6 sigma better.

Open points
~~~~~~~~~~~

- Only fs and ff were run. At tt, ss and sf we expect the same order but have not
  simulated it.
- The neighbouring columns of the written group were not varied in these runs.

Window model
------------

model/fossa_model.py gives the critical pulse of each case against the skew k. It is a
charge balance of the cell's two nodes and its two write bit lines,
C(V) dV/dt = I(V) - c_WWL(V) dV_WWL/dt. The currents come from DC tables of the
critical cell's own extracted devices, of the column's precharge (its keeper) and of its
write driver. C(V) is the capacitance matrix of Q, QB, WBL and WBLB and c_WWL their
coupling to the word line, from small-signal runs of the cell block at 1 GHz with every
node held by a source, on a grid of Q and QB, at two word-line levels, and with each line
swept against its own level. The write driver sits in each case's own state, so a half
case sees its inner node join the disturbing line. The word line follows the far-end
waveform of the code 31 write in the word-line block (pulse generator, booster, sixteen
drivers and the extracted cut's lines, every column's precharge and write driver), cut
to the width under test with the measured falling edge moved. In the cell block that
waveform is replayed by a source through the drawn line's 35.8 ohm. Each device's skew is
an offset on its gate, as in the writability bench.

The run starts at 0.4 ns, after the precharge has let go, from the line levels that the
cell block reaches by then. The precharge gate's edge lifts the floating lines about
20 mV above VDD.

Two kinds of figure of a one-cell block simulation at the corner anchor the model, both
taken at k = 0 (the block is the critical cell as drawn, with its extracted capacitors,
its lines, the column's precharge and write driver and the fifteen other access devices
of the column):

- T_crit,write(0) for each data value. The model's write pulse is the charge balance's
  scaled by their ratio.
- The peak of the disturbed node (Q for half1, QB for half0) of a half-selected cell
  under the whole code 31 pulse. The disturbing access device's gate is moved by the
  offset at which the charge balance's peak meets the block's, and kept there for every k.

Every limit in k, static or within the pulse, then comes from the charge balance. T_WL(code) is
linear in the code between the block's code 0 and code 31 pulses, and c_min is the first
code whose pulse reaches the larger T_crit,write(0). Writability is the smallest of the
four limits at T_WL(code). The writability bench runs the same block simulations and
model at the code its search set and prints model_error_sigma, the model against the
cut. It also bisects the block's own static half-select limit and prints
block_error_sigma, the block against the cut, which no row judges.

What the first charge balance missed
------------------------------------

The first model took each node's capacitance to ground from a probe at the hold state
and anchored its half-select curve on the block's static limit, so its writability was
the block's limit. Alone, it gave 8.50, 8.16, 8.00, 7.10 and 7.81 sigma at tt, ss, sf, fs
and ff against 9.1, 9.0, 8.7, 7.6 and 8.2 on the cut (CI run of 839bcf7), and wrote 5 to
11 % fast. We compared it with the cell block node by node at tt, in a study script (not
committed) on the block decks and tables of a window bench run of the tree that became 6efe7ce.

- At k = 0 in half1 both put the peak of Q at 0.185 V, but the model's WBL fell faster
  (0.585 V against 0.642 V at 200 ps into the pulse).
- At k = 8.6 in half1 the block's QB first rose to 1.245 V while Q rose, and the cell
  held, while the model's QB stayed at 1.200 V and fell, and the cell flipped.
- The small-signal matrix of the block at the hold state gives C_Q = 2.03 fF, of which
  0.62 fF couples Q to QB, mostly the gate-drain overlap of the other inverter's devices.
  In a flip QB moves opposite to Q, so that coupling works as a Miller capacitance. The
  word line couples 0.09 fF (low) to 0.15 fF (high) into Q and 0.28 fF into WBL. Across
  the flip the Q-QB coupling falls to 0.50 fF and C_Q to 1.91 fF.
- The lines stood 19 to 23 mV above VDD when the word line rose, from the precharge
  gate's edge.
- WBL's capacitance rises from 12.7 fF to 15.5 fF below about 0.7 V at tt, where the
  write driver's inner device turns on and its series node mw, precharged a threshold
  below its gate, joins the line (the driver's data at 0, as in half1). Near the limit
  the block's WBL levelled at 0.46 V while the model's kept falling.

Each of these went into the equations: the full capacitance matrix and the word-line
coupling on a grid of Q and QB, the line capacitance against the line's level, and the
line levels at the start. On the same tables, the matrix taken at the hold state alone
raised the charge balance's half1 limit at tt from 8.50 to 9.41 sigma and its
T_crit,write(0) from 105.1 to 115.8 ps (the block's 114.1). The bias grid brought half1
to 9.27, and the line against its level to 9.08, against the block's 9.02.

.. list-table:: Mended model against the cell block, window bench on the tree committed as 6efe7ce
   :header-rows: 1

   * - Corner
     - T_crit,write1(0), charge balance / block (ps)
     - Peak of Q in half1 at k = 0, charge balance / block (V)
     - Gate correction, half1 / half0 (mV)
     - Static limit half1, model / block (sigma)
     - Static limit half0, model / block (sigma)
     - Model writability at code 3 (sigma)
   * - tt_1p20V_25C
     - 112.8 / 114.1
     - 0.1860 / 0.1846
     - -5.2 / -8.0
     - 9.08 / 9.02
     - 9.70 / 9.56
     - 9.10, half1
   * - ss_1p08V_m40C
     - 201.9 / 203.8
     - 0.1583 / 0.1567
     - -4.4 / -4.2
     - 8.93 / 8.90
     - 9.41 / 9.36
     - 9.04, half1
   * - sf_1p08V_m40C
     - 169.0 / 171.2
     - 0.1643 / 0.1628
     - -4.2 / -4.0
     - 8.58 / 8.56
     - 9.06 / 9.00
     - 8.66, half1
   * - fs_1p08V_85C
     - 125.0 / 126.9
     - 0.1772 / 0.1757
     - -7.1 / -7.5
     - 7.64 / 7.56
     - 8.20 / 8.08
     - 7.64, half1
   * - ff_1p32V_85C
     - 72.1 / 72.9
     - 0.2304 / 0.2284
     - -9.2 / -8.9
     - 8.16 / 8.14
     - 8.87 / 8.76
     - 8.16, half1

These come from ``signoff sim signoff/fossa.toml window`` at each corner, extracted
critical cell and cut with the periphery's schematics. The charge balance's own peak at
k = 0 is 1.4 to 2.0 mV above the block's at every corner, and the correction that
brings it down is 4 to 9 mV of access gate, a fifth to a half of one sigma of that
device. The block's half0 limit is now taken with the driver's data at 1, as the bench's
half0 writes, and it fell by 0.36 sigma at tt (9.92 to 9.56).

In the clean-clone CI run of 6efe7ce the writability bench ran the same model at the
code its search set (3 at every corner) against the cut: model_error_sigma was 0.00,
0.04, 0.04, 0.04 and 0.04 at tt, ss, ff, sf and fs, with the cut at 9.1, 9.0, 8.2, 8.7
and 7.6 sigma. The cell block's own static half1 limit against the cut,
block_error_sigma, was 0.08, 0.10, 0.06, 0.14 and 0.04, judged by no row. A table off by
a known amount now moves the model's limit, as tests/test_model.py shows with an access
device 20 % stronger against the same block peak.

Curves
------

``make window`` runs benches/window.py with ``--curves`` at the five corners (signoff sim
of window_curves, five side by side, 25 CPU-minutes in all on the tree committed as
6efe7ce) and model/window_report.py, which writes doc/window_curves.csv,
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
     - 153.6 / 153.0
     - 166.3 / 165.5
     - 219.6 / 218.7
   * - ss_1p08V_m40C
     - 203.1 / 204.1
     - 279.9 / 280.3
     - 307.5 / 308.0
     - 476.5 / 481.4
   * - ff_1p32V_85C
     - 72.9 / 72.9
     - 99.3 / 98.8
     - 107.4 / 106.8
     - 140.2 / 138.8
   * - sf_1p08V_m40C
     - 171.2 / 171.3
     - 235.0 / 234.2
     - 257.8 / 257.2
     - 401.4 / 404.8
   * - fs_1p08V_85C
     - 126.9 / 126.9
     - 178.6 / 178.2
     - 195.6 / 194.8
     - 267.6 / 265.1

Each cell gives the model, then the cell block. The write of 0 agrees the same way,
within 0.3 % at k = 0, 0.9 % at k = 4.5 and 1.1 % at k = 8 (doc/window_curves.csv).
Before the capacitance matrix went in, the model was 2 to 4 % slow at k = 8 at the warm
corners (make window on 593ef80).

No half-selected cell flips within T_WL(31) up to k = 8 in either the model or the cell
block, except at fs, where the cell holding 0 flips at k = 8 with a 340 ps pulse in the
block and a 344 ps pulse in the model (294 ps in the first model). The static limits of
the block are in the table of the section before.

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
     - 9.10, half1
   * - ss_1p08V_m40C
     - 443.2
     - 77.4
     - 0
     - 3
     - 107.3
     - 9.04, half1
   * - ff_1p32V_85C
     - 259.8
     - 59.5
     - 0
     - 3
     - 107.5
     - 8.16, half1
   * - sf_1p08V_m40C
     - 358.2
     - 60.9
     - 0
     - 3
     - 95.1
     - 8.66, half1
   * - fs_1p08V_85C
     - 435.7
     - 91.1
     - 0
     - 3
     - 110.1
     - 7.64, half1

The model's c_min is 0 at every corner, as the search finds, so the logic bench runs its
pass-code cases at 0 for each corner besides its range-end cases. T_WL(3) from the
linear code model is 496 ps at tt, 18 ps shorter than the 514 ps pulse measured on the
cut in the skew trials of the writability bench (tt, CI run of 860630d, extracted cut,
before the n-well estimate moved into the wire loads), because the steps near code 0
are longer than the average over the range. At code 3 the half-select limit is nearly
static in both, so the difference does not reach the figure.
