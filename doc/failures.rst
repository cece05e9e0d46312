Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix.
Runs are schematic simulations at tt_1p20V_25C unless another corner is named.

Read bench measured nothing
---------------------------

The read deck compared the output against ``vdd / 2`` inside ``.control``, where the
deck's ``vdd`` parameter is not a vector. Every ``meas ... when`` failed and the access
figures were empty, although the data read back correctly. The threshold now comes in
through ``.csparam logic_half={vdd/2}``.

Transients ran at the output step
---------------------------------

ngspice limits the time step to the ``.tran`` step when no maximum is given, so
``.tran 10p 82n`` forced at least 8,200 timepoints on the cut and took 8.7 min of CPU for
eight cycles. With ``.tran 0.1n`` the same read run took 4.4 min and gave the same
access time. Every deck now uses a step of 0.1 ns or more.

Controller pins in the wrong order
----------------------------------

d_cosim maps the first net of a port vector to the most significant bit of the Verilog
port. A first probe listed the bridges least significant bit first, so ``rst_n`` sat on a
Q bit, the controller stayed in reset and no pin moved. benches/controller.inc lists every
vector most significant bit first and says so.

Function run too slow at reltol 1e-4
------------------------------------

On the cut, reltol 1e-4 took 3,068 timepoints for eight cycles and reltol 1e-3 took
1,439, at 0.89 ns and 0.91 ns read access. The function deck judges only whether each
bit reads back, so it sets ``reltol=1e-3`` for itself. The other decks keep 1e-4.
KLU in place of the default sparse solver saved a further 15 %.

Controller clocked twice an edge
--------------------------------

The first function run at tt raised READY at 50 ns with FAIL set, three falling edges
after reset, where the search needs 31. The analog-to-digital bridges had thresholds at
30 % and 70 % of the supply, and between them the bridge output is unknown. Icarus counts
0 to x and x to 1 as two edges, so every flip-flop of the controller moved twice a clock
edge and each write lasted no cycle. The reads of the same run show that the macro
returned the right word for every row it read. The bridges now switch at one threshold,
half the supply.

Supply ramp stalls at ss
------------------------

The four-cycle cost deck of the whole macro at ss_1p08V_m40C, at reltol 1e-3, stopped
with "timestep too small" on node vdd: at 3.18 ns in the supply ramp with a 0.5 ns step
limit, and at 28.0 ns in the first write at code 31 with a 0.2 ns limit. At the header's
reltol of 1e-4 and a 0.2 ns limit it runs through, so the cost deck now uses those. The
function runs at reltol 1e-3 and a 0.5 ns limit passed at every corner in CI. The node
inside the macro that stalls the solver is not found yet.

Co-simulation file not found in the writability bench
-----------------------------------------------------

ngspice lowercases the ``.model`` card, paths included, so an absolute path to the
compiled controller through a run folder named ``tt_1p20V_25C`` did not open. The
writability bench now names the file relative to its run folder.

Metastable cells on the cut
---------------------------

Started from an operating point with the supply already up, the 30 whole cells of the
cut settled at about 0.53 V on both nodes and drew 177 uA together. The writability
decks now give every whole cell an initial condition.

KLU slower on the skew deck
---------------------------

On the skew deck KLU took about 3.5 times the Newton iterations of the default solver
(11 to 13 a timepoint), so that deck selects the sparse solver. The search deck keeps
KLU, which was 14 % faster there.

Skew trials too slow one deck at a time
---------------------------------------

One ngspice run for each skew trial cost 70 to 130 s, of which 13 s went to reading the
netlist and 21 s to the operating point. The trials now run as write cycles of one long
transient in one ngspice session.

Writability at ss timed out in CI
---------------------------------

In the first CI run the writability bench at ss_1p08V_m40C gave up after 900 s of waiting
on one command of its ngspice session, on a machine running eight simulations at once.
The session now waits up to 2,400 s, the bench's own limit.

Half-select samples all alike
-----------------------------

In the first CI run all 30 mismatch samples at fs_1p08V_85C printed 0 flips and 0 misses,
so nothing showed that mismatch acted. The bench now also prints ``margin_v``, the
closest that any half-selected cell came to mid-supply during the four writes.

Skew session has no operating point at ss
-----------------------------------------

In the second CI run the writability bench at ss_1p08V_m40C stopped before its first
skew trial. The skew deck starts from initial conditions with the supply already up, and
at ss and -40 C gmin stepping and source stepping both failed and the transient
operating point ended with "timestep too small" at the clock driver's input node. The
search deck, which ramps the supply, ran through at the same corner. The fix to try is
to start the skew session from a supply ramp as well. The row stays in signoff/pending
until then.

Pulse steps four times too long
-------------------------------

The first pulse generator turned the edge back at the selected tap, so each code cost
four gate stages and two rhigh RC delays: 234 ps a step at tt, T_WL(0) of 393 ps and
about 7.6 ns at code 31, past the falling clock edge. It is now two single-direction
chains, even and odd codes, one cell for two codes, and the tap cell ends the pulse
through a group line into a precharged done node. It has 391 devices by a count that
follows nested subcircuits (143 were counted at the time, without the delay cells).

Pulse step tracking the corners too widely
------------------------------------------

Minimum-length gates and the rhigh RC changed their delay about 2.2 to 2.3 times from
ff to ss, against the 1.8 times that a 50 to 90 ps step window allows. The delay cell now
takes its delay from long-channel devices (L of 0.25 to 0.3 um), which track about 1.5
times. In the sweep at ss (benches/pulse_sweep.sp, schematic) one step, code 1 to 2, is
still 129 ps, because the boost lands inside that pulse.

Kick before the rail had recovered
----------------------------------

The kick landed while the rail was still low from charging the selected WWL, which then
stood at 1.127 V (94 % of VDD) and gained only 37 mV of boost at tt. The rail precharge
is now 8 um and the kick waits on a long-channel delay.

Deselected drivers draining the boosted rail
--------------------------------------------

With the row-gate pull-ups on VDD, each of the fifteen deselected driver PMOS sat at
minus the boost from gate to source. A DC probe at ff and 85 C gave 69 nA each, 1.04 uA
in all, and 18 mV of rail droop. The pull-ups now run from VWWL, so those PMOS sit at
zero (11.5 nA each), and the booster bench shows 6.5 mV of droop at ff in CI. The same
change removed a 35 to 40 mV overshoot at the end of the pulse, where the rising driver
gate had coupled into the word line.

Slow end of the pulse
---------------------

The word-line driver's end path (gate rise 80 ps, word-line fall 86 ps at tt) added to
T_WL(0). The row-gate pull-up on the pulse input is now 1.2 um and the driver NMOS 2 um.

Sweep deck printed no code
--------------------------

``echo twl_$&code\_ns`` in the pulse sweep printed ``twl_ =`` with no usable name. The
rewritten deck prints ``twl_ns_$code``, the code expanded as a variable.

Checkerboard not written in the array-leakage deck
--------------------------------------------------

The first array_leakage deck wrote all eight even rows at once, then all eight odd rows,
with one kit buffer for each group of eight bit lines. Each buffer then fought 64
selected cells, WBL stopped at 0.55 V, and at ff_1p32V_85C every cell read back 1 (the
deck's own pattern check stopped the run). The deck now writes one row at a time, so a
buffer fights one cell a line, like the macro's write driver.

Array leakage over its limit
----------------------------

The extracted array draws 2.34 nA a bit at ff_1p32V_85C against the 2 nA of
array_leakage (``signoff sim signoff/fossa_array.toml array_leakage``), with 57 % through
the vdd pin and the rest from the bit lines at VDD. An ngspice operating point of single
kit devices at that corner, not kept as a bench, gives 0.53 nA off current for an NMOS of
0.30/0.13, the same at W = 0.15 and rising with L (1.34 nA at L = 0.18), 0.77 nA at
0.45/0.13, and 0.43 nA for the 0.15/0.20 pull-up (0.12 nA at L = 0.50). A cell holding
0 leaks through its off pull-up, off pull-down, the access device on the 0 side and the
read access device. The change to try is a longer pull-up and a narrower pull-down,
bought with the writability margin and checked against the half-select rows. The row
stays in signoff/pending until then.

Layout measure refused as a sign-off bench
------------------------------------------

The own LU.b and wide-line measure first ran as a command bench of
signoff/fossa_array.toml. signoff voids a command bench that never reads
``$SIGNOFF_NETLIST``, and the measure reads shapes, not a netlist. It now runs as
``make layout-check`` in CI, which fails on a broken rule, and the planted layout fault
is caught by the same target.

Half-select samples stopped at a 0.5 ns step limit
--------------------------------------------------

With reltol 1e-3 and a 0.5 ns step limit, 14 of the 60 mismatch samples of the first CI
run of the drawn array (13 at fs_1p08V_85C, one at ff_1p32V_85C) stopped with "timestep
too small" at node vdd, during a write at code 31. At reltol 1e-3 with the 0.1 ns limit
all 60 decks of that run ran through, with 0 flips, worst closest approach to
mid-supply 0.404 V at fs, and the same margins within 0.5 mV where both settings ran. The
deck now keeps the 0.1 ns limit, about 56 s of one core a sample against 104 s at
reltol 1e-4.

Skew session with no operating point at ss
------------------------------------------

The skew session of the writability bench started with the supplies up and every whole
cell of the cut set by ``.ic``. At ss_1p08V_m40C the operating point failed through gmin
and source stepping, and the solver returned NaN at the first bench buffer, so no
writability figure existed at that corner. The session now starts from a supply ramp,
as the search run does, and its cycle 0 writes a nominal 0 into the critical cell.

Two things failed on the way. With the Sparse solver, which the session had used
because it needed fewer iterations from ``.ic``, the 18 ns of ramp and the first write
took over 8 minutes of one core at ss, against 30 s with KLU, so the session runs on KLU.
The cycle judge also took the word line's glitch during the ramp (0.33 V at 4.2 ns) for a
pulse edge and stopped with "no single write word-line pulse". A cycle is now judged from
1 ns after the previous clock fall, which for cycle 0 lies after the ramp.

Inverse read judged in the compare cycle
----------------------------------------

The four-cycle search probe judged the inverse read at the falling edge that ends it and
fed that compare straight into the bisection, so Q passed a 4-bit compare, the pass
select, the code adder and the code multiplexer inside the 1 ns that the read leaves
before that edge. The routed start-up logic then missed setup by 1.121 ns at the kit's
slow Liberty corner (CI run of 7443a78). Both reads are now registered at the falling
edge that ends them, as the true read always was, and the next probe's code is formed
from those registers while its first write waits for CLK rising. The flow then gave
0.0725 ns of slow slack and 0.127 ns of fast slack (make flow-bench), and READY rises one
cycle later, 26 cycles after RST_N.

Half-select sample stopped in its first write
---------------------------------------------

With the idle cycle gone, sample 9 at ff_1p32V_85C stopped at 7.2 ns with timestep too
small at node vdd, where the longest pulse ends and the last delay cells of the pulse
generator switch within one 79 ps step. The same deck ran through at reltol 1e-4, with
trapezoidal integration, with a 50 ps step limit and with abstol 1e-11 (plain ngspice on
the sample's deck, schematic). The deck now sets abstol 1e-11, which also took the fewest
timepoints (843 against 1,185 at a 50 ps limit). With it all 60 samples at fs and ff ran
through with 0 flips and a worst margin of 0.406 V, at 796 timepoints a sample on
average (signoff sim of halfselect at both corners).

Kick after the shortest pulse
-----------------------------

The booster delayed the kick by four long-L gates and drove the capacitor through three
more, so at code 0 the bottom plate rose only after pulse had fallen and the word line
peaked 16 mV below VDD at tt (9 mV at ss). We tried five changes in the booster bench
(signoff sim, schematic, code 0 and code 31 writes):

- Two long-L delay gates: the kick came 205 ps after the word line's half-supply point
  at tt, still too late, and code 0 peaked 14 mV below VDD.
- No delay, kick from NAND2(pulse, clk): the rail was released while the line was still
  charging, so the line stood at 1.107 V before the kick and code 31 peaked at only
  1.225 V at tt.
- Two minimum-length delay gates: kick at 160 ps, code 0 still 12 mV below VDD.
- Two minimum-length gates and a one-stage kick driver: kick at 53 ps, code 0 48 mV above
  VDD, but code 31 fell to 1.255 V because the line now draws part of its charge from the
  released rail.
- Four minimum-length gates with that driver: code 0 13 mV above VDD at tt and 14 mV below
  at ss.

The booster now uses the fourth form with the capacitor grown from 3.3 to 4.2 um square
(about 16 to 26 fF), which makes up the charge that the line takes from the rail. Code 0
then peaks 81 mV above VDD at tt, 61 mV at ss, 105 mV at ff, 57 mV at sf and 90 mV at fs,
and code 31 peaks at 1.297 V at tt and 1.429 V at ff, where it was 1.296 V and 1.433 V.

Input latches stuck through shared keeper rails
-----------------------------------------------

A leaner timing block first gave its 17 input latches one keeper foot and one keeper
head, switched by the clock and shared by all of them. While the latches were open the
shared foot floated, and a latch whose storage node was rising still had its keeper
NMOS on, because its output had not yet moved. That NMOS reached, through the floating
foot, the keeper NMOS of every latch that held a 1, and their clocked inverters held
their storage nodes low. The write-enable latch stopped at 0.34 V and rph never rose in
the read cycle (benches/timing_block.sp at tt_1p20V_25C, schematic). Every latch now has
its own clocked device under the keeper NMOS.

Long keeper NMOS leaked more than the latch
-------------------------------------------

The next cut used an unclocked keeper, with a 0.15 by 1 um NMOS weak enough to lose to
the clocked inverter. Because of the reverse short-channel effect of sg13_lv_nmos, that
device alone leaked about 5.5 nA at ff_1p32V_85C, and one latch holding 0 drew 8.2 nA
(operating point of one latch, schematic). The keeper pull-down is now two 0.15 um
devices of minimum length in series, one of them clocked by ck. The pull-up stays a
long PMOS, whose leakage falls with length.

Bisection read a voltage as a pass
----------------------------------

The setup and hold search in benches/timing_block.sp first wrote ``let captured =
la1_end > half``. In the ngspice control language ``>`` outside an ``if`` redirects
output, so ``captured`` took the voltage itself, every step counted as a pass and the
search ran to the end of its window. The deck now compares with ``gt``.

Ramp pulse generator tracking too little at ss
----------------------------------------------

The leaner pulse generator times the pulse with one ramp on a capacitor bank. The first
try charged a bank of PMOS gate capacitors, selected through their source and drain,
from a PMOS current. At ss the step was only 1.24 times the tt step, against 1.45 in the
delay chain (development deck with 55 fF on the pulse line, schematic), because the
gate capacitors lose their inversion layer near the end of the ramp at -40 C. The ramp
now falls through an NMOS sink onto cap_cmim capacitors.

Note that the kit's MIM corner runs against the transistors here: the ss and sf corners
take cap bcs (0.9 times the area capacitance) and ff and fs take cap wcs (1.1 times). The
sink length was chosen with that in the loop.

Deselected gate capacitors still loading the ramp
-------------------------------------------------

A bank of NMOS gate capacitors, deselected by raising their source and drain to VDD,
still loaded the ramp through depletion and overlap capacitance. T_WL(0) at the pulse
line was 765 ps at tt (development deck, schematic), against 277 ps for the delay chain
at the far end of the word line. The cap_cmim bank has no such share, because a
deselected capacitor floats on a PMOS switch.

Long steps at the carries
-------------------------

Each selected bit added a fixed share of MIM perimeter and switch junction, so the
steps into codes 4, 8 and 16 were about 12 ps shorter than the others at tt. Narrowing
every capacitor by a fixed width fixed it, but 0.36 um overshot and made the carry into
code 16 86 ps against 60 ps elsewhere. With 0.06 um narrower capacitors and switch widths
in proportion to the weights the steps at tt lie between 58 and 66 ps (development deck,
schematic).

Sink too short for ss
---------------------

With a 0.3/0.5 um sink, T_WL(31) at the pulse line was 3.15 ns at ss against 2.16 ns at
tt (development deck, schematic), above the 3.0 ns limit. A 1 um sink tracks the corners
as the delay chain did (2.65 ns at ss against 2.02 ns at tt), because a longer channel is
less sensitive to the supply and Vth at 1.08 V and -40 C.

Ramp pulse generator, open items
--------------------------------

The first cut of the ramp generator misses three targets in the pulse_gen bench
(schematic). They are not fixed yet.

- Leakage with clk stopped high and start high is 47 nA at ff_1p32V_85C. The ramp then
  sits at 0 V, so the plates of the deselected capacitors have been pulled down with it
  and their PMOS switches (up to 4.2 um at code 3) see the full supply across them.
  Longer switch channels, or a plate reset to VDD through the fill path, should remove
  most of it. The output PMOS (3 um) is the other large path.
- At fs_1p08V_85C the steps are 77 to 116 ps and T_WL(31) is 3.22 ns, because the
  detector threshold falls with the slow PMOS while the hot NMOS sink and the wcs
  capacitors lengthen the ramp. A threshold set by NMOS devices alone, or a ramp about
  5 % shorter, is the next step.
- The write at code 3 costs 157 fJ at tt. An estimate from the gate area puts about half
  of it in the pulse line's own load (sixteen driver inputs and the booster).

Code 0 kick lost with the ramp generator
----------------------------------------

With the ramp pulse generator in place of the delay cells, the booster's own row
boost_code0 fell to 23.8 mV at sf and 24.8 mV at ss against at least 30 mV (signoff run
of that row alone, schematic). The code 0 pulse was a few picoseconds shorter and its output edge
slower, and at code 0 the far end of the word line is still rising when the kick
arrives. A capacitor of 4.6 um square in the booster gave 33 mV but took code 31 to
1.455 V at ff. The base capacitor of the ramp went from 1.6 to 3.1 um wide instead, which
adds about 50 ps to every code, and the row then read 70 mV at sf and 75 mV at ss.

Leakage and write energy, second attempt
----------------------------------------

The leaner timing block (192 devices against 226, 92 nA at ff against 333 nA in its own
bench), the ramp pulse generator (31 devices against 391, 23 nA against 209 nA) and the
booster with a one-stage kick took the macro's idle leakage at ff_1p32V_85C from 7.43 to
5.72 nA a bit, and the write energy at tt from 1.89 to 1.33 pJ a word (CI run of
dd9f449, schematic). Both rows are still missed. The macro idles at 1.46 uA against
512 nA, and the array's 256 cells alone are about 0.5 uA (2.34 nA a bit on the extracted
array), so the third attempt needs a leaner cell as well as the remaining periphery. The
write energy is still taken at code 16, and the 12 half-selected columns that drain their
0-side lines are the next largest share after the clock and latches.

Booster bench stopped on a missing code 0 kick
----------------------------------------------

The first booster bench with a code 0 write measured the kick time there with a plain
``meas ... when``. With the old booster no kick came inside the code 0 pulse, the measure
failed and signoff voided the run ("the measure t_kick0 found nothing"), although the
word-line peak was there. The bench now measures the bottom plate's maximum first and
times the kick only when the plate passes 10 % of VDD, so a missing kick prints a kick
delay of -1 and the peak still decides the row.

Read bit lines floating with the clock stopped high
---------------------------------------------------

While CLK is high the precharge is off, and nothing held RBL. We ran benches/leakage.sp
at ff_1p32V_85C with the keeper device taken out of a copy of the bench's netlist
(plain ngspice, schematic). Ten microseconds after an idle cycle the RBL of a stored 1
had fallen to 0.80 V and the macro drew 176 uA, and ten microseconds after a read it
stood at 0.70 V with 262 uA, both still rising, because the skewed sense inverters
conduct as their inputs fall. The clock-low state was not affected (1,395 nA), since the
precharge holds every line there.

Each RBL now has a keeper in read_sense, a 0.15/1 um PMOS from VDD gated by the sense
inverter's output. With it the two high states settle at 1,307 and 1,305 nA, RBL stays
0.2 mV below VDD, and the worst state is the clock stopped low (signoff sim of leakage,
schematic). The keeper itself adds 0.7 nA to the macro with the clock low.

Looser tolerances stop the decks that carry the controller
----------------------------------------------------------

To bring CI under its CPU budget we tried looser solver settings on the function deck,
which carries the controller through d_cosim and its bridges. ngspice lowers trtol to 1
as soon as a deck holds an XSPICE device, and ``set xtrtol=7`` restores the analog
default. On the first 120 ns of the function run at tt this halved the CPU time (230 to
115 s), and chgtol 1e-13 took it to 140 s. Neither holds over a whole run (schematic,
function deck, one run per line):

- xtrtol 7 stopped with "timestep too small, cause unrecorded" at 581 ns at tt, and the
  writability search at sf stopped the same way at 35 ns. At ss the run passed.
- chgtol 1e-13 from the start passed at tt in 733 s against 1,371 s, but stopped in the
  supply ramp at ss (4.3 ns), and the writability skew deck stopped in its ramp at sf.
- chgtol 1e-13 set after the ramp (``stop``, ``option``, ``resume`` at 25 ns) passed at
  tt, ff and sf in about 900 s under the same load, and stopped at 131 ns at fs and at
  626 ns at ss.
- A d_cosim output delay of 300 or 500 ps, longer than the 0.5 ns step limit allows a
  step to overshoot an output, did not cure it. At 500 ps the ss run still stopped at
  436 ns.

The cause is in the event handling between the controller and the analog steps, which
we could not pin down, so the decks with d_cosim keep the default tolerances. The
half-select sample, which has no XSPICE device, stopped in 2 of 6 runs at node vdd with
chgtol 1e-13 and a 0.2 ns step limit and was no faster, so it keeps its settings too.
The writability skew deck has no XSPICE device either and runs at the header's reltol of
1e-4. At 1e-3 a trial took about 8 s against 20 s, but the limits moved up: 11.8 against
11.7 sigma at sf and 11.5 against 11.2 sigma at fs, where the half-selected cell's flip
is decided near its balance point (signoff sim of writability, schematic). A tolerance
that flatters the main figure by 0.3 sigma, the whole of the model's allowed error, is
not acceptable, so the deck stays at 1e-4.

A middle value later held on the function deck. With ``set xtrtol=3`` all five corners
passed with 0 bits missed and code 3, as at the default, in 700 to 770 s a run side by
side with three other jobs on 8 cores, against 1,011 s at tt on a quiet machine at the
default (signoff sim of function, schematic, lumped cut loads). The function deck keeps
3. The searches of the writability and write_energy benches carry the same controller
and keep the default, because the stop at sf came from one of them and their cost is
now small.


Write energy judged at a fixed code
-----------------------------------

The old deck benches/supply.sp, since removed, wrote at code 16, while the search sets
code 3 at every corner, and each code moves the write energy by about 12 fJ. The write_energy row is now judged by
benches/write_energy.py, which runs the start-up search on the cut with the writability
bench's own functions and then writes the critical word in the whole macro at the code
that the search set. The design of attempt 2 gives 1.150 pJ at code 3 there (signoff
sim of budget at tt_1p20V_25C on commit f2852c5, schematic), against 1.33 pJ at code 16
in CI.

Previous write's refill inside the energy window
------------------------------------------------

The new bench first wrote 0000 and 1111 in back-to-back cycles and opened its window
0.4 ns after the clock fell at the end of the first write. With the narrower precharge
devices of attempt 3 the refill of that write's lines ran on into the window. At
ff_1p32V_85C the precharge share rose from 180 to 249 fJ, 33 fJ of it before the
flipping write had begun (budget bench, schematic). An idle cycle now separates the two
writes, so the window holds the flipping write and its own refill only.

Leakage, third attempt
----------------------

The per-block split (doc/budget.rst) showed four periphery blocks leaking through
pull-ups that are off at idle and sized for speed they do not need. The row address
and the write data settle while CLK is low, a phase of at least 4 ns, and the read
access had 2.5 ns in hand at ss. We changed:

- RWL driver pull-up from 2.4/0.13 to 1.5/0.25 um.
- WWL driver pull-up from 3/0.13 to 3.5/0.18 um, 86 % of the old drive at ss.
- Row predecoders to NAND2 without their unused active-high outputs. The column
  decode moved to its own cell, cells/column_decoder.spice, with 2.4/0.18 um output
  pull-ups in place of 1.8/0.13 um.
- Address and NAND pull-ups of both decoders, and the row decoder's series PMOS, to
  L = 0.25 um.
- The write driver's data complement pull-up from 0.6/0.13 to 0.3/0.25 um.

The idle current at ff_1p32V_85C fell from 1,414 to 963 nA, 5.52 to 3.76 nA a bit
(budget bench, schematic), and the leakage row's own bench gives 3.96 nA a bit
(signoff sim of leakage at ff_1p32V_85C, 1.01 uA), higher because it takes the mean 20
to 45 ns after the clock stops rather than 100 ns after. The row is still missed. The
array alone leaks 518 nA, more than the 512 nA of the whole macro, so the cell has to change. The
periphery leaks 445 nA against its 256 nA budget. The largest shares left are the read
sense (133 nA, where the RBL keeper is still to come), the WWL drivers (79 nA) and the
timing block (65 nA). The WWL driver's pull-up cannot be made longer alone: at 3.4/0.25
um (2.3 nA) the word line stood at 0.74 V when the kick came and boost_code0 fell to
7.9 mV at sf_1p08V_m40C (signoff sim of booster, schematic, not kept), so the kick delay
would have to follow it.

The changed blocks were run again on the schematic: function at tt_1p20V_25C and at
ss_1p08V_m40C with 0 bits missed at code 3, read access 1.61 ns at ss_1p08V_m40C (1.52 ns before), wwl_peak
1.405 V at ff_1p32V_85C (1.431 V before), boost_code0 48.7 mV at sf_1p08V_m40C (70 mV
before) and 58.8 mV at ss_1p08V_m40C (75 mV before), and writability 11.0 sigma at
sf_1p08V_m40C (11.7 sigma in the CI run of dd9f449), each from signoff sim of its bench.
T_WL(31) in the booster bench is 3.29 ns at fs_1p08V_85C, as before. The nominal
half-select row (no mismatch samples) flips no cell at fs_1p08V_85C and ff_1p32V_85C,
with half-selected cells staying 0.404 V and 0.475 V from mid-supply.

Write energy, third attempt
---------------------------

The precharge devices went from 0.6 to 0.3 um, since the whole low phase is there to
refill a line and pcb carries 48 of their gates. With the bench at the search's code
(above), the write energy at tt_1p20V_25C is 1.140 pJ a word (signoff sim of
write_energy, schematic). The budget bench gives 1.141 pJ, against 1.150 pJ for attempt
2 on the same deck, so the narrower precharge saved only 9 fJ. The timing block's share
fell by 37 fJ, but the precharge share rose by 25 fJ, most of it in the 0.6 ns after
the rising clock edge. There the precharge pins returned 36 fJ to the supply before and
return 14 fJ now, which we take to be pcb's rising edge coupled into the lines through
the precharge devices' gate overlap. The row is still missed, by about 140 fJ. The 12 half-selected columns take 278 fJ, because each of
their cells discharges its 0-side line during the pulse and the precharge refills it.
That share is set by the cell and the pulse width, not by the periphery. The timing
block's clocks and latches take 298 fJ, the pulse generator 161 fJ (about half of it
the pulse line's own load, by the gate-area estimate of its open items) and the booster
128 fJ.


Third attempt with the leaner cell and the RBL keeper
-----------------------------------------------------

The periphery of the two entries above, the leaner cell and the RBL keeper were merged
at f9c8832 and run again on the schematic. The idle current at ff_1p32V_85C is 815 nA
with the clock stopped low, the worst of the three settled stopped states (718 nA after
an idle cycle, 722 nA after a read), so the leakage row reads 3.19 nA a bit against
2 nA. The write energy at tt_1p20V_25C at code 3 is 1.067 pJ a word against 1 pJ,
because the 0.15 um access devices drain the half-selected lines about half as fast
(signoff sim of leakage and of write_energy on f9c8832). This is the third recorded
attempt on both rows, so they stay in signoff/pending with these figures. The leakage
is far from the limit, since the leaner cell still leaks about 430 nA (1.69 nA a bit on
the extracted array) and sg13_lv gives no device that leaks less at 85 C. The write
energy is 67 fJ over, which a shorter T_WL(0) would reduce, because the half-selected
refill grows with the pulse (doc/write_window.rst).

Search still on code 0 with the leaner cell
-------------------------------------------

The cell was made leaner so that the search would land above code 0 at the slow corners.
It still sets code 3 with c_min 0 at ss_1p08V_m40C and sf_1p08V_m40C (signoff sim of
writability, schematic). An unboosted nominal cell writes in 133 ps at ss against a
shortest pulse of 483 ps (doc/write_window.rst). Once the word line is up, the cell
flips in about 130 ps, and neither a weaker access device nor a stronger pull-up moves
that by more than a few tens of picoseconds short of the static write limit. The fix left
is on the pulse side, a T_WL(0) below the critical pulse at ss, and it is not made yet.

Metal2 stub under its minimum area
----------------------------------

Moving row A up by 0.05 um for the 0.30 um pull-up gates shortened the Metal2 word-line
stub on the right edge of the cell to 0.13 um2, and DRC reported 128 M2.d errors, one for
each pair of cells. The stub now runs 0.05 um further past its Via2.

CI over its CPU budget
----------------------

The clean-clone CI run of 5425d06 took 219 CPU-minutes against 200 (doc/timing.rst). A
half-select sample spent 92 % of its time in device evaluation at about 3.7 Newton
iterations a timepoint, and neither the step limit (0.1 to 0.5 ns), vntol, abstol, trap,
bypass nor the operating-point options moved its iteration count by more than the noise
(one sample at fs_1p08V_85C, plain ngspice on the signoff deck). The cost follows the
device count, and the cut and the row carried 900 and 480 load devices, one or two a
load cell. Each column's load cells are now one kit device with m equal copies, which the
kit passes to PSP as its exact multiplier. On a ramped drain at ff_1p32V_85C, 15 separate
access devices and one with m = 15 drew the same charging current (2.897 uA) and off
current (7.896 nA), while one device of 15 fingers (ng = 15) drew 18 % less charging
current even with its junction areas given, so fingers were not used. The cut fell from
2,149 to 1,309 devices and the row from 1,373 to 953. Writability gave the same limits at
all five corners, at tt in 4.6 against 7.9 minutes, two half-select samples at fs took 32
against 55 s, and read access at ss stayed at 1.758 ns (signoff sim, schematic, quiet
machine for the two timings). The loads now share one mismatch draw a column, so the
half-select samples draw other numbers for the row's own cells than before. The rest of
the saving is xtrtol 3 on the function deck (above).

Timing block loaded by capacitors
---------------------------------

benches/timing_block.sp loaded each output of the timing block with a kit MIM capacitor
of the load that its sizing assumed (ck 100 fF, pcb 60 fF, rph 40 fF). With the macro's
periphery in their place (cells/timing_loads.spice, on a supply of its own) the clock
phases come out faster at tt, ck rising 115 against 227 ps after CLK and pcb 144 against
209 ps, and the block's write cycle costs 265 against 479 fJ, so the assumed loads were
heavier than the real ones. Setup and hold stay within 2 ps (112 and
-124 ps at tt), and the block leaks 17.0 against 14.2 nA at tt and 93.0 against 92.1 nA
at ff with the clock low, the gate leakage of the real loads (signoff sim of
timing_block at tt_1p20V_25C and ff_1p32V_85C, schematic, both load forms). The first run
with the real loads stopped at its 5 minute limit, and the bench now has 15.


Booster lost its boost on the extracted word line
-------------------------------------------------

With the benches on the extracted cut, each word line carries 33 fF of wiring (13 fF of
it to its own RWL) against the 9 fF that cells/wireload16.spice had estimated. The
booster of the schematic design, kick two gates after pulse and a 26 fF capacitor, then
kicked while the far end of the line stood at 0.6 to 0.7 of VDD, the line drew the rest
of its charge from the released rail, and the boost was gone: boost_code0 read -27 mV at
sf and -16 mV at ss against at least 30 mV, code 31 peaked only 17 to 23 mV above VDD,
and at ff the kick came before the line's half-supply point, which the bench refuses as
out of order (signoff sim of booster at four corners on the extracted cut, on the tree of
507c4f0 with the booster of feac24b). The variants below ran in plain ngspice on copies of
those run folders with the booster changed, at sf, ss and ff, before 507c4f0 was
committed:

- two more delay gates: the kick came at 0.9 of VDD, but code 0 still peaked 16 mV (sf)
  and 10 mV (ss) below VDD;
- two more gates and a 5.2 um capacitor (about 40 fF): 26 and 29 mV, code 31 at ff 1.437 V;
- word-line drivers and row gates of twice the width: the line charged sooner, but the
  kick with the old delay took the boost back at sf and ss (-34 and -43 mV), and with two
  more gates it no longer came inside the code 0 pulse;
- two more gates and a 5.6 um capacitor: 41 and 42 mV, code 31 at ff 1.464 V;
- as the last, with the rail's precharge device doubled to 16 um, which had let the rail
  sag by 0.1 V while the line charged: 51 and 55 mV, code 31 at ff 1.450 V.

The booster now has the last form. On the extracted cut boost_code0 reads 51 mV at sf and
55 mV at ss, and wwl_peak 1.450 V at ff (CI runs of 507c4f0 and cc332d4). The
design of the boost for the extracted line, with the kick fired with the pulse and the
driver sized for the line, is left to the window work. The booster bench now takes a
10 ps step limit: on the extracted cut at tt, with the booster of feac24b, its figures
moved by less than 0.6 mV and 0.4 ps against a 2 ps limit, in 55 against 194 s (plain
ngspice on a copy of the signoff sim run folder, before 507c4f0 was committed).

Supply ramp stopped at sf on the extracted array
------------------------------------------------

In the clean-clone CI run of 507c4f0, the first with the extracted array, the function
run and the writability search at sf_1p08V_m40C stopped in the supply ramp with
"timestep too small" (at 2.55 ns and 4.76 ns, no node named), while the other four
corners passed. Both decks ran at reltol 1e-3 with a 0.5 ns step limit. Plain ngspice on
copies of the CI decks reproduced both stops; the search ran through with reltol 1e-4 or
with a 0.2 ns step limit, but not with rshunt 1e12 or gmin 1e-15, and the function run
ran through with a 0.2 ns limit or without xtrtol 3. A 0.2 ns limit costs fewer
timepoints than dropping xtrtol 3 (doc/timing.rst), so both decks now take it; the
function run at sf then passed with code 3 in about 15 minutes (plain ngspice on a copy
of the CI deck), and the writability bench at sf gave 8.6 sigma (signoff sim of
writability at sf_1p08V_m40C on the tree of cc332d4, and the CI run of cc332d4).

Window model's half-select limit low against the cut
----------------------------------------------------

The first model run held its half-select anchor 0.12 to 0.18 sigma below the transistor
limit on the cut at every corner (8.92 against 9.1 at tt, 8.04 against 8.2 at ff, in
runs of benches/window.py on the extracted cut against the CI run of 860630d). Two
things differed between the word-line block and the macro:

- The block tied every bit line to VDD, so the row's access devices carried none of the
  channel charge of a write. Its line rose 12 mV faster than the cut's (1.130 against
  1.118 V 100 ps after the half-VDD crossing, tt, code 3), and the half-selected node
  rose 5 to 10 mV higher. The block now has every column's precharge and write driver
  and writes 0101 to group 0, as the half cases do.
- The booster benches carried a 48 fF estimate of the drivers' n-well on VWWL, while
  the macro's netlists had none, so the macro's line peaked 17 mV higher (1.326 against
  1.308 V at tt). The estimate moved into cells/wireload16.spice, which every bench
  with the rail includes, and out of the booster benches.

With both, the model agrees within 0.04 to 0.11 sigma at the five corners (signoff sim
of writability before the commit, and the clean-clone CI run of 593ef80, extracted cut).
The macro's writability moved by no more than the 0.1 sigma step: 9.1, 9.0, 8.2, 8.7 and
7.6 sigma at tt, ss, ff, sf and fs, against 9.1, 8.9, 8.2, 8.6 and 7.6 before.

Node capacitance read from a metastable cell
--------------------------------------------

The first capacitance deck probed Q with both cell nodes free. The operating point
settled with both at 0.54 V, where the inverters' gain multiplies the coupling, and read
24 fF on Q against 2.03 fF (benches/window.py at tt on the extracted cut, before
593ef80). .nodeset did not hold the state through ngspice's gmin stepping. The deck now
holds the other node with a source and uses a second copy of the cell for QB. With the
precharge off, the cross-coupled keeper latched on the lines' leakage at fs and read
16.2 fF on WBL against 12.7 fF elsewhere (the same runs at five corners), so the deck
keeps the precharge on.

Shaped pulses lost the rail's drop
----------------------------------

The model cuts the code 31 waveform to a shorter width and moves its falling edge. The
booster's rail drops about 80 mV once the pulse generator's output falls, some 100 ps
before the driver pulls the line (word-line block at tt on the extracted cut, before
593ef80), and the first rule (the last local maximum before the
half-VDD fall) started the edge after that drop, so a shaped code 3 pulse stayed at the
full boost until its fall. The edge now starts where the pulse generator's output falls
through 0.9 VDD in the same run.

Hold pass that did not repeat at ff and -40 C
---------------------------------------------

On the tree of 839bcf7, with the extracted array and cuts, ``make crossings`` stopped at
ff, 1.32 V and -40 C in benches/timing_block.sp. Its bisection passed a2 falling 83.04 ps
before the clock edge, and the final rerun at that source time read la2 low at 83.18 ps
(signoff sim of timing_block at ff_1p32V_85C with temp=-40, schematic of the timing block
and its loads). At that point the a2 latch closes with its storage node near mid-supply,
where it hangs for about 0.3 ns before the keeper settles it, so the side it falls to
turns on differences far below 1 ps. Plain ngspice on copies of the deck showed that the
rerun moved a1's edge by 7.8 ps against the passing run, which alone turned the result.
The same pair passed with a 5 ps time step, and a pair rerun in one ngspice process
repeated exactly, so no state is left over from the previous transient.

The deck now reruns the last passes, and a side that fails steps back by its last
bisection interval toward its safe end, at most four times. The pair reported must pass
together, and setup_unrepeated_ps and hold_unrepeated_ps print how far each figure moved.
The same signoff sim then passed after one step of 1.95 ps, and so did the crossing run of
doc/crossings.rst at ff and -40 C (``make crossings`` on the tree of 6efe7ce with this
change), with hold_ps -81.15, hold_unrepeated_ps 2.03 and setup_ps 75.63 unmoved.

Window model held to its own anchor
-----------------------------------

The window model took its half-select curve from the charge balance, moved in k onto
the cell block's bisected static limit. The half-select limit binds and is static at
code 3, so the model's writability was the block's limit and model_agreement compared
the one-cell block with the cut (CI run of 839bcf7). The charge balance alone read 0.39
to 0.84 sigma low at every corner and wrote 5 to 11 % fast. Compared node by node with
the block at tt (a study script on a window bench run of the tree that became 6efe7ce, not
committed), it missed the 0.62 fF that couples Q to QB, the word line's coupling into
the nodes, the lines' start about 20 mV above VDD, and the write driver's inner node,
which joins a falling line once it is a threshold below the node and holds it about
50 mV up near the limit. The model now integrates the capacitance matrix on a grid of Q
and QB, each line's capacitance against its own level and the lines' start levels, all
from block simulations at the corner, and is anchored only on T_crit,write(0) and the
disturbed node's peak at k = 0 (doc/write_window.rst). The block's half0 limit was taken
with its driver's data at 0, the better state, and is now taken with D = 1 as the bench
writes.

Code 0 boost lost at ff with the smaller MIM
--------------------------------------------

``make crossings`` on 6efe7ce (with the timing block bench's bisection mended) reran the
booster deck of ff_1p32V_85C with cap_bcs in place of cap_wcs, and boost_code0 read
17.5 mV against at least 30 (59.1 mV with cap_wcs, extracted cut as the line load). The
kick still came 37 ps after the line's half-supply point, as with cap_wcs, but the ramp's
capacitor bank is MIM too, so every pulse is shorter (T_WL(31) 1.77 against 2.10 ns),
and the code 0 line peaked at 1.338 V against 1.379 V before its pulse ended. A kick
timed by gates against a pulse timed by MIM loses the shortest pulse when the MIM is
small and the gates are fast. The fix belongs to the booster and pulse generator
resizing of the window work (the kick fired with the pulse, D1 of the review), and the
case stands in signoff/pending until then.
