Crossing runs
=============

The five corners pair slow devices with cold and fast devices with hot. The
specification's ranges also allow the crossings, where a block can fail that passes at
every corner. We ran each block's shortest bench once at each crossing, outside CI, with
``make crossings`` and ``make crossings-logic`` on commit f9c8832 (the leaner cell, the
RBL keeper and the third-attempt periphery). Every figure is from the schematic with the
estimated wire loads.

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
     - 1.164
     - 1.434
     - 1.171
     - 1.440
   * - boost_code0 (mV), at least 30
     - 86.8
     - 89.9
     - 92.2
     - 119.7
   * - T_WL(0) / T_WL(31) (ns)
     - 0.582 / 3.513
     - 0.209 / 1.466
     - 0.373 / 2.794
     - 0.328 / 2.388
   * - Pulse step, smallest to largest (ps)
     - 89 to 104
     - 38 to 43
     - 76 to 82
     - 63 to 70
   * - Read access (ns), at most 4
     - 1.743
     - 0.707
     - 1.101
     - 0.923
   * - Latch setup / hold (ps)
     - 184 / -186
     - 80 / -83
     - 119 / -132
     - 90 / -125
   * - Timing block leakage, clock low / high (nA)
     - 14 / 19
     - 14 / 16
     - 82 / 71
     - 40 / 30
   * - Half-select flips in 2 samples
     - 0
     - 0
     - 0
     - 0
   * - Least half-select margin from mid-supply (V)
     - 0.352
     - 0.413
     - 0.328
     - 0.413

Every block works at every crossing and every row holds. The least half-select margin
comes at ff at 1.08 V and 85 C (0.328 V, against 0.380 V at ff_1p32V_85C), where the
access devices are strong and the cell's supply is low. The highest word line comes at
fs at 1.32 V (1.440 V, 60 mV below the limit), with the largest MIM capacitor of the
fs corner and a longer pulse than at ff.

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
     - 1.168
     - 1.187
     - 1.428
     - 1.405
   * - boost_code0 (mV), at least 30
     - 77.0
     - 104.4
     - 108.5
     - 81.5
   * - T_WL(0) / T_WL(31) (ns)
     - 0.493 / 2.874
     - 0.513 / 3.358
     - 0.273 / 2.117
     - 0.257 / 1.783
   * - Pulse step, smallest to largest (ps)
     - 73 to 85
     - 86 to 102
     - 58 to 62
     - 48 to 51

The corner pairing holds: the least boost comes with cap_bcs and the highest word line
with cap_wcs at ff. A larger MIM bank slows the ramp, so the steps grow with the
capacitor, and every step stays positive.

Controller output delay
-----------------------

The d_cosim instance gives the controller's outputs a delay of 100 ps in every bench.
``make crossings-logic`` steps it to 20 ps and to 1 ns on the writability search (the
search on the cut, ``benches/writability.py --search-only --logic-delay``) at
ss_1p08V_m40C and ff_1p32V_85C, from the header and netlist of a writability run at
each corner.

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
