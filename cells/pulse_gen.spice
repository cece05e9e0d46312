.subckt pulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vdd vss

* DELAY CELL
* Steering gate and inverter. The input NMOS is shared: when the cell is
* enabled (en high) the edge discharges nb and goes on, otherwise it
* discharges the group line through dis, which ends the pulse. A cell is two
* steps of the code, because the odd codes run on a second chain.
.subckt pulse_cell in out en dis group foot clk vdd vss
xin s in foot vss sg13_lv_nmos w=0.8u l=0.25u      $ long L tracks the corners better than minimum L, and sets part of the step
xen nb en s vss sg13_lv_nmos w=0.8u l=0.13u        $ as wide as xin so the enable adds little
xdis group dis s vss sg13_lv_nmos w=0.8u l=0.13u   $ as xen, one branch of the group line
xpin nb in vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ holds nb high before the edge, not timed
xpen nb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ holds nb in a disabled cell, not timed
xreset nb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ resets nb within 0.3 ns of clk falling
xon out nb vss vss sg13_lv_nmos w=0.3u l=0.3u      $ reset edge only
xop out nb vdd vdd sg13_lv_pmos w=0.6u l=0.3u      $ long L: most of the step, about 65 ps a code at tt
.ends pulse_cell

* CODE DECODE
* pw0 picks the chain and pw[4:1] is the cell count m = 4 H + L. Cell 4 J + i
* (i = 1 to 3) is enabled by h(J+1) or l(i), cell 4 J by h(J) alone, because
* an edge that has reached group J already means H >= J. dis is the exact
* complement, so an enabled cell never sees a branch load.
xpw0n pw0b pw0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ static decode, minimum sizes
xpw0p pw0b pw0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xh1na hb1 pw4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh1nb hb1 pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh1pa h1m pw4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xh1pb hb1 pw3 h1m vdd sg13_lv_pmos w=0.6u l=0.13u
xh1in h1 hb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh1ip h1 hb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xh2n hb2 pw4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh2p hb2 pw4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xh2in h2 hb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh2ip h2 hb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xh3na hb3 pw4 h3m vss sg13_lv_nmos w=0.3u l=0.13u
xh3nb h3m pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh3pa hb3 pw4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xh3pb hb3 pw3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xh3in h3 hb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xh3ip h3 hb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xl1na lb1 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1nb lb1 pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1pa l1m pw2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xl1pb lb1 pw1 l1m vdd sg13_lv_pmos w=0.6u l=0.13u
xl1in l1 lb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1ip l1 lb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xl2n lb2 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2p lb2 pw2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xl2in l2 lb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2ip l2 lb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xl3na lb3 pw2 l3m vss sg13_lv_nmos w=0.3u l=0.13u
xl3nb l3m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl3pa lb3 pw2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl3pb lb3 pw1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl3in l3 lb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl3ip l3 lb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd1na dis1 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1nb dis1 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1pa d1m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd1pb dis1 l1 d1m vdd sg13_lv_pmos w=0.6u l=0.13u
xd1in en1 dis1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1ip en1 dis1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2na dis2 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2nb dis2 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2pa d2m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2pb dis2 l2 d2m vdd sg13_lv_pmos w=0.6u l=0.13u
xd2in en2 dis2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2ip en2 dis2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd3na dis3 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3nb dis3 l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3pa d3m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd3pb dis3 l3 d3m vdd sg13_lv_pmos w=0.6u l=0.13u
xd3in en3 dis3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3ip en3 dis3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd5na dis5 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5nb dis5 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5pa d5m h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd5pb dis5 l1 d5m vdd sg13_lv_pmos w=0.6u l=0.13u
xd5in en5 dis5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5ip en5 dis5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd6na dis6 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd6nb dis6 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd6pa d6m h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd6pb dis6 l2 d6m vdd sg13_lv_pmos w=0.6u l=0.13u
xd6in en6 dis6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd6ip en6 dis6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd7na dis7 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd7nb dis7 l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd7pa d7m h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd7pb dis7 l3 d7m vdd sg13_lv_pmos w=0.6u l=0.13u
xd7in en7 dis7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd7ip en7 dis7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd9na dis9 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd9nb dis9 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd9pa d9m h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd9pb dis9 l1 d9m vdd sg13_lv_pmos w=0.6u l=0.13u
xd9in en9 dis9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd9ip en9 dis9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd10na dis10 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd10nb dis10 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd10pa d10m h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd10pb dis10 l2 d10m vdd sg13_lv_pmos w=0.6u l=0.13u
xd10in en10 dis10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd10ip en10 dis10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd11na dis11 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd11nb dis11 l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd11pa d11m h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd11pb dis11 l3 d11m vdd sg13_lv_pmos w=0.6u l=0.13u
xd11in en11 dis11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd11ip en11 dis11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* CHAIN STARTS
* Each start is a copy of the cell (steering stack and long-L inverter), so
* e0 and o0 rise like a cell output. The odd start waits half a cell more in
* dly1 and dly2, long-L stages that track the cell across corners.
xsena sbe start sem vss sg13_lv_nmos w=0.8u l=0.25u  $ as the cell input device
xsenb sem pw0b vss vss sg13_lv_nmos w=0.8u l=0.13u   $ as the cell enable device
xsepa sbe start vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ reset edge only
xsepb sbe pw0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ holds sbe while the even chain is off
xsein e0 sbe vss vss sg13_lv_nmos w=0.3u l=0.3u      $ as the cell inverter
xseip e0 sbe vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xdly1n dly1 start vss vss sg13_lv_nmos w=1.2u l=0.25u $ long L as the cell, a quarter cell each
xdly1p dly1 start vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset edge only
xdly2n dly2 dly1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ reset edge only
xdly2p dly2 dly1 vdd vdd sg13_lv_pmos w=2u l=0.25u   $ as xdly1n
xsona sbo dly2 som vss sg13_lv_nmos w=0.8u l=0.25u   $ as the even start
xsonb som pw0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xsopa sbo dly2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsopb sbo pw0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsoin o0 sbo vss vss sg13_lv_nmos w=0.3u l=0.3u
xsoip o0 sbo vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* EVEN CHAIN
* Codes 0, 2, .. 30. Cell 16 is never enabled and only ends code 30.
xe1 e0 e1 en1 dis1 group0 foot clk vdd vss pulse_cell
xe2 e1 e2 en2 dis2 group0 foot clk vdd vss pulse_cell
xe3 e2 e3 en3 dis3 group0 foot clk vdd vss pulse_cell
xe4 e3 e4 h1 hb1 group0 foot clk vdd vss pulse_cell
xe5 e4 e5 en5 dis5 group1 foot clk vdd vss pulse_cell
xe6 e5 e6 en6 dis6 group1 foot clk vdd vss pulse_cell
xe7 e6 e7 en7 dis7 group1 foot clk vdd vss pulse_cell
xe8 e7 e8 h2 hb2 group1 foot clk vdd vss pulse_cell
xe9 e8 e9 en9 dis9 group2 foot clk vdd vss pulse_cell
xe10 e9 e10 en10 dis10 group2 foot clk vdd vss pulse_cell
xe11 e10 e11 en11 dis11 group2 foot clk vdd vss pulse_cell
xe12 e11 e12 h3 hb3 group2 foot clk vdd vss pulse_cell
xe13 e12 e13 l1 lb1 group3 foot clk vdd vss pulse_cell
xe14 e13 e14 l2 lb2 group3 foot clk vdd vss pulse_cell
xe15 e14 e15 l3 lb3 group3 foot clk vdd vss pulse_cell
xe16 e15 e16 vss vdd group3 foot clk vdd vss pulse_cell

* ODD CHAIN
* Codes 1, 3, .. 31 on the same enables
xo1 o0 o1 en1 dis1 group0 foot clk vdd vss pulse_cell
xo2 o1 o2 en2 dis2 group0 foot clk vdd vss pulse_cell
xo3 o2 o3 en3 dis3 group0 foot clk vdd vss pulse_cell
xo4 o3 o4 h1 hb1 group0 foot clk vdd vss pulse_cell
xo5 o4 o5 en5 dis5 group1 foot clk vdd vss pulse_cell
xo6 o5 o6 en6 dis6 group1 foot clk vdd vss pulse_cell
xo7 o6 o7 en7 dis7 group1 foot clk vdd vss pulse_cell
xo8 o7 o8 h2 hb2 group1 foot clk vdd vss pulse_cell
xo9 o8 o9 en9 dis9 group2 foot clk vdd vss pulse_cell
xo10 o9 o10 en10 dis10 group2 foot clk vdd vss pulse_cell
xo11 o10 o11 en11 dis11 group2 foot clk vdd vss pulse_cell
xo12 o11 o12 h3 hb3 group2 foot clk vdd vss pulse_cell
xo13 o12 o13 l1 lb1 group3 foot clk vdd vss pulse_cell
xo14 o13 o14 l2 lb2 group3 foot clk vdd vss pulse_cell
xo15 o14 o15 l3 lb3 group3 foot clk vdd vss pulse_cell
xo16 o15 o16 vss vdd group3 foot clk vdd vss pulse_cell

* GROUP LINES
* Each group line takes the branches of four cells of both chains, so the
* tap cell discharges about 8 fF rather than the whole done line.
xg0pre group0 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ recharges the line in the low phase
xg0keep group0 groupb0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ keeper, weak against a branch
xg0in groupb0 group0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, reset edge only
xg0ip groupb0 group0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ FO2 into the done pull-down
xg0dn done groupb0 foot vss sg13_lv_nmos w=1.2u l=0.13u $ one of four on done, about 8 fF
xg1pre group1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg1keep group1 groupb1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xg1in groupb1 group1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1ip groupb1 group1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xg1dn done groupb1 foot vss sg13_lv_nmos w=1.2u l=0.13u
xg2pre group2 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg2keep group2 groupb2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xg2in groupb2 group2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg2ip groupb2 group2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xg2dn done groupb2 foot vss sg13_lv_nmos w=1.2u l=0.13u
xg3pre group3 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg3keep group3 groupb3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xg3in groupb3 group3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg3ip groupb3 group3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xg3dn done groupb3 foot vss sg13_lv_nmos w=1.2u l=0.13u

* DONE AND FOOTER
* The footer cuts every cell, branch and pull-down while clk is low, so all
* cells reset at once.
xfoot foot clk vss vss sg13_lv_nmos w=4u l=0.13u   $ one cell or one pull-down conducts at a time, under 50 mV
xdpre done clk vdd vdd sg13_lv_pmos w=1u l=0.13u   $ recharges done in the low phase
xdkeep done pb vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ keeper while the pulse is high

* OUTPUT
* pulse = start and clk and not done
xona pb start on1 vss sg13_lv_nmos w=2u l=0.13u    $ three in series at 3x, FO2 into the output inverter
xonb on1 clk on2 vss sg13_lv_nmos w=2u l=0.13u
xonc on2 done vss vss sg13_lv_nmos w=2u l=0.13u
xopa pb start vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xopb pb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xopc pb done vdd vdd sg13_lv_pmos w=3u l=0.13u     $ ends the pulse, FO2 into the output inverter
xoutp pulse pb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ drives 16 NAND2 inputs and the booster, about 60 fF
xoutn pulse pb vss vss sg13_lv_nmos w=3u l=0.13u   $ the falling edge ends every word line
.ends pulse_gen
