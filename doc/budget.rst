Leakage and write-energy budgets
================================

The specification allows 2 nA a bit of idle current at the fast corner and 85 C, which
is 512 nA for the 256 bits, and 1 pJ for a write of a word at typical. We split both
limits into a budget for every block, the array included, and hold each block to its
own share.

Every figure in the tables below is from the schematic with the estimated wire loads
that cells/wireload16.spice then held; they have not been rerun since the macro's
benches moved to the extracted array. One run of the bench at ff_1p32V_85C on the
extracted array (signoff sim of budget on the tree of cc332d4, resized booster) split the
idle current, 810 nA with the clock stopped low, as: array 361 nA, read sense 135, WWL
drivers 79, timing 65, predecoders 46, booster 33, precharge 30, RWL drivers 29, pulse
generator 19, row decoder 9 and write drivers 5, its shares within 0.1 % of the total.

How the shares are taken
------------------------

``make budget`` runs the bench ``budget`` (benches/budget.py) at ff_1p32V_85C and at
tt_1p20V_25C, outside CI. It runs the start-up search on the cut, as the writability
bench does, and then the whole macro from a copy of fossa_macro that
benches/meter_macro.py writes into the run folder. That copy has a 0 V source on:

- the vdd pin of every block instance,
- the VWWL pin of every word-line driver,
- every bit line (WBL, WBLB, RBL) where it enters the array.

The run writes 0000 and then 1111 into the critical word (row 15, group 3) at the code
that the search set, with an idle cycle between them, and stops the clock low. The
write energy is taken from 0.4 ns after the clock falls before the flipping write to
just before the next rising edge (30.5 to 44.9 ns), less the idle power over the same
time. The idle current is the mean from 150 to 200 ns, 100 ns after the clock stopped.

The vdd meters must add up to the macro's supply current, and the bench fails when the
shares miss the whole-macro figure by more than 0.1 %, which catches a supply pin left
unmetered. In the runs below they agree to better than 0.001 %. Two moves put current
where it is spent, and neither changes the sum:

- The current that the word-line drivers take from VWWL leaves the booster, which
  supplies the rail, and joins the drivers.
- The current that each bit line carries into the array leaves the precharge and
  joins the array. The array's share therefore holds the leakage of its cells from the
  bit lines and the refill of lines that half-selected cells discharge. What is left
  with the precharge is mostly drawn by the write drivers (the written lines, and the
  off pull-down stacks at idle).

Leakage
-------

Idle current at ff_1p32V_85C with the clock stopped low, in nA. The design of
attempt 2 is commit f2852c5 (``signoff sim`` of budget on that tree), attempt 3 is the
periphery of the third attempt with the first bit cell and no RBL keeper (``make
budget`` before the leaner cell was merged). The split has not been rerun on the merged
design, whose whole-macro figures are 815 nA (3.19 nA a bit, clock stopped low) and
1.067 pJ at code 3 in the clean-clone CI runs of 013af65 and f00a828.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Attempt 2
     - Attempt 3
   * - array, with its bit-line leakage
     - 256
     - 518
     - 518
   * - timing
     - 50
     - 65
     - 65
   * - predecoders and column decoders
     - 30
     - 169
     - 46
   * - row decoder
     - 10
     - 42
     - 9
   * - pulse generator
     - 20
     - 19
     - 19
   * - booster
     - 25
     - 30
     - 30
   * - word-line drivers, VWWL included
     - 40
     - 205
     - 79
   * - read word-line drivers
     - 20
     - 154
     - 29
   * - precharge (lines into the write drivers)
     - 20
     - 33
     - 32
   * - write drivers
     - 6
     - 46
     - 5
   * - read sense
     - 35
     - 133
     - 133
   * - whole macro
     - 512
     - 1,414
     - 963

The whole macro is 3.76 nA a bit in attempt 3, against 5.52 before. The row decoder,
the pulse generator and the write drivers meet their budgets. The array alone is over
the whole periphery's allowance, so the leakage row cannot be met until the cell
leaks less. Of the periphery, the read sense and the word-line drivers are the largest
shares left.

Write energy
------------

Energy of the flipping write at tt_1p20V_25C at the code that the search set (code 3 in
both designs), in fJ, from the same two runs of the budget bench as the leakage.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Attempt 2
     - Attempt 3
   * - array, with the refill of half-selected lines
     - 250
     - 288
     - 282
   * - precharge (written lines)
     - 170
     - 145
     - 169
   * - timing
     - 220
     - 336
     - 298
   * - pulse generator
     - 100
     - 160
     - 161
   * - booster
     - 100
     - 127
     - 128
   * - word-line drivers, VWWL included
     - 60
     - 61
     - 65
   * - predecoders and column decoders
     - 50
     - 44
     - 49
   * - write drivers
     - 10
     - -11
     - -10
   * - row decoder, read word-line drivers and read sense
     - 10
     - 0
     - 0
   * - reserve
     - 30
     -
     -
   * - whole macro
     - 1,000
     - 1,150
     - 1,141

The 12 half-selected columns take 278 fJ of the array's share (284 fJ in attempt 2).
Each of their cells discharges its 0-side write bit line during the code 3 pulse, and
the precharge refills it as the clock falls. The write drivers' share is slightly
negative, about 1 % of the total, which we have not traced.

The precharge budget is the refill of the four written columns, about 42 fJ each, and
the array's budget assumes a leaner cell or a shorter pulse that leaves the
half-selected lines less discharged. The decoders, the precharge, the write drivers and
the read-side blocks meet their budgets. The timing block, the pulse generator, the
booster, the word-line drivers and the array do not, and the whole macro is 141 fJ over.
