Crossing runs
=============

The five corners pair slow devices with cold and fast devices with hot. The
specification's ranges also allow the crossings, where a block can fail that passes at
every corner. We ran each block's shortest bench once at each crossing, outside CI, with
``make crossings`` on the tree of 6efe7ce with the timing block bench's bisection
mended. The run began on 839bcf7, and 6efe7ce changes none of the cells or benches it
runs. The booster, pulse generator and read benches simulate the extracted cut
(capacitance only) with the periphery's schematics, the half-select row simulates the
extracted row cut, and the timing block bench has no array cells (the timing block's
schematic with the periphery as its load). ``make crossings-logic`` was not rerun, so
its figures below are still those of commit f9c8832 on the schematic with the estimated
wire loads.

- The booster bench covers the booster, the word-line drivers and the pulse generator
  in the macro at codes 0 and 31.
- benches/pulse_gen.sp covers the pulse generator on its own, with T_WL at ten codes.
- benches/timing_block.sp covers the timing block, with the input latches' setup and
  hold and its leakage.
- The read bench covers the predecoders, the RWL drivers, the precharge, the read sense
  and its keeper.
- The half-select row, two fixed-seed mismatch samples at code 31, covers the cell and
  the write drivers.

Process, supply and temperature
-------------------------------

The first four crossings are signoff sim runs with ``--at`` on a corner's process.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 85 C
     - ff, 1.32 V, -40 C
     - ff, 1.08 V, 85 C
     - fs, 1.32 V, 85 C
   * - wwl_max_v at code 31 (V), at most 1.5
     - 1.192
     - 1.463
     - 1.196
     - 1.465
   * - boost_code0 (mV), at least 30
     - 61.3
     - 45.5
     - 56.7
     - 63.4
   * - T_WL(0) / T_WL(31) (ns)
     - 0.546 / 3.473
     - 0.191 / 1.452
     - 0.352 / 2.771
     - 0.306 / 2.366
   * - Pulse step, smallest to largest (ps)
     - 89 to 104
     - 38 to 46
     - 76 to 82
     - 63 to 69
   * - Read access (ns), at most 4
     - 2.048
     - 0.820
     - 1.302
     - 1.079
   * - Latch setup / hold (ps)
     - 183 / -182
     - 76 / -81
     - 115 / -128
     - 86 / -123
   * - Timing block leakage, clock low / high (nA)
     - 16 / 21
     - 18 / 20
     - 83 / 83
     - 41 / 37
   * - Half-select flips in 2 samples
     - 0
     - 0
     - 0
     - 0
   * - Least half-select margin from mid-supply (V)
     - 0.358
     - 0.430
     - 0.339
     - 0.430

At these four crossings every block works and every row holds. The least half-select
margin comes at ff at 1.08 V and 85 C (0.339 V), where the access devices are strong and
the cell's supply is low. That is close to the fs_1p08V_85C corner (0.338 V) and well
below ff_1p32V_85C (0.410 V, both from the CI run of 593ef80). The highest word line
comes at fs at 1.32 V (1.465 V, 35 mV below the limit), with the largest MIM capacitor
of the fs corner and a longer pulse than at ff (T_WL(31) 2.366 ns against 1.452 ns at
-40 C). ff at -40 C is within 2 mV of it (1.463 V) and gives the least boost at code 0
(45.5 mV). The CI run of 6efe7ce gives 1.450 V at ff_1p32V_85C and 45.2 mV at
tt_1p20V_25C, the worst of the five corners at which it now judges boost_code0.

At ff and -40 C the bisected hold pass did not repeat on its rerun, so the bench stepped
a2 one interval of 1.95 ps later and reports that point (hold_unrepeated_ps 2.03,
doc/failures.rst). Every other setup and hold pass repeated.

MIM capacitor against the transistors
-------------------------------------

signoff sets the MIM corner with the process corner, so the opposite MIM corner reruns
the booster and pulse generator decks of ``signoff sim`` at ss_1p08V_m40C and
ff_1p32V_85C in plain ngspice with cornerCAP.lib switched (cap_wcs at ss, cap_bcs at
ff). These are the only blocks with MIM capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, cap_bcs (corner)
     - ss, cap_wcs
     - ff, cap_wcs (corner)
     - ff, cap_bcs
   * - wwl_max_v at code 31 (V), at most 1.5
     - 1.205
     - 1.231
     - 1.450
     - 1.420
   * - boost_code0 (mV), at least 30
     - 55.5
     - 82.5
     - 59.1
     - 17.5
   * - T_WL(0) / T_WL(31) (ns)
     - 0.443 / 2.830
     - 0.464 / 3.312
     - 0.259 / 2.102
     - 0.243 / 1.770
   * - Pulse step, smallest to largest (ps)
     - 73 to 94
     - 86 to 107
     - 58 to 62
     - 48 to 51

The highest word line still comes with cap_wcs at ff. The boost at code 0 does not
follow the corner pairing. ff with cap_bcs gives 17.5 mV, below the 30 mV of
boost_code0, against 59.1 mV at the ff corner itself. signoff judges the row at the five
corners only, which pair ff with cap_wcs, so the miss shows only here. The kick comes
37 ps after the line's half-supply point with either capacitor, but the ramp's bank is
MIM too, so with cap_bcs every pulse is shorter and the code 0 line peaks at 1.338 V
against 1.379 V before its pulse ends. The row is open at this crossing and stands in
signoff/pending (doc/failures.rst). A larger MIM bank slows the ramp,
so the steps grow with the capacitor, and every step stays positive.

Controller output delay
-----------------------

The d_cosim instance gives the controller's outputs a delay of 100 ps in every bench.
``make crossings-logic`` steps it to 20 ps and to 1 ns on the writability search (the
search on the cut, ``benches/writability.py --search-only --logic-delay``) at
ss_1p08V_m40C and ff_1p32V_85C, from the header and netlist of a writability run at
each corner. These figures come from its run on commit f9c8832, on the schematic with
the estimated wire loads, and were not rerun with the crossings above.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 ps
     - 100 ps
     - 1 ns
   * - ss_1p08V_m40C
     - code 3, READY
     - code 3, READY (8.6 sigma)
     - code 3, READY
   * - ff_1p32V_85C
     - code 3, READY
     - code 3, READY (7.2 sigma)
     - code 3, READY

The inputs are launched on the falling clock edge and sampled on the next rising edge,
5 ns later, so a controller output delay anywhere in this range leaves the search's
result unchanged. FAIL stayed low in every run.
