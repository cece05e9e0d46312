.subckt pulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vdd vss

* The width comes from one ramp on a binary-weighted cap_cmim bank rather than
* from 31 delay cells. The code then needs no thermometer decode, and every code
* shares one current and one threshold, so their order holds under mismatch.

* RAMP
* ramp is a NAND of start and clk with a slow pull-down. It falls from VDD at a
* current set by xsink, and the fill devices restore it while either is low.
xarm ramp start sink vss sg13_lv_nmos w=0.6u l=0.13u   $ switch only, wide so the current is set below it
xsink sink clk vss vss sg13_lv_nmos w=0.45u l=1u       $ sets the step; L of 1 um tracks today's chain from ss to ff and keeps Vth sigma near 6 mV
xfills ramp start vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ refills the whole bank, about 115 fF, while clk is low
xfillc ramp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ as xfills

* CODE BANK
* A selected capacitor has its bottom plate held at VDD. A deselected one floats
* and follows the ramp down from VDD, so it never forward-biases its switch. Each
* capacitor is 0.06 um narrower than its weight, which cancels the fixed
* perimeter and junction share that a selected bit would otherwise add.
xbase ramp vss cap_cmim w=3.1u l=1.2u                  $ about 1.4 steps, sets T_WL(0) long enough for the code 0 kick
xcap0 ramp plate0 cap_cmim w=1.94u l=1.2u              $ one step, about 3.7 fF
xcap1 ramp plate1 cap_cmim w=3.94u l=1.2u
xcap2 ramp plate2 cap_cmim w=7.94u l=1.2u
xcap3 ramp plate3 cap_cmim w=15.94u l=1.2u
xcap4 ramp plate4 cap_cmim w=31.94u l=1.2u
xsel0 plate0 select0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ width in proportion to the weight, so the IR drop is the same in every bit
xsel1 plate1 select1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel2 plate2 select2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsel3 plate3 select3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xsel4 plate4 select4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* CODE INVERTERS
xinv0n select0 pw0 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ static, minimum
xinv0p select0 pw0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ static, minimum
xinv1n select1 pw1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv1p select1 pw1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xinv2n select2 pw2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv2p select2 pw2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xinv3n select3 pw3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv3p select3 pw3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xinv4n select4 pw4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv4p select4 pw4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* THRESHOLD
xdet1n crossed ramp vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, limits the crowbar current on a slow ramp
xdet1p crossed ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ 2x, trips near VDD/2
xdet2n live crossed vss vss sg13_lv_nmos w=0.3u l=0.13u   $ sharpens the edge into the output NAND
xdet2p live crossed vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ 2x, reset edge only

* OUTPUT
* pulse = start and clk and live
xona pb start on1 vss sg13_lv_nmos w=1.2u l=0.13u   $ three in series, FO2 into the output inverter
xonb on1 clk on2 vss sg13_lv_nmos w=1.2u l=0.13u    $ as xona
xonc on2 live vss vss sg13_lv_nmos w=1.2u l=0.13u   $ as xona
xopa pb start vdd vdd sg13_lv_pmos w=0.4u l=0.13u   $ reset edge only
xopb pb clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u     $ reset edge only
xopc pb live vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ ends the pulse, FO2 into the output inverter
xoutp pulse pb vdd vdd sg13_lv_pmos w=3u l=0.13u    $ drives 16 NAND2 inputs and the booster, about 55 fF; the main leakage path
xoutn pulse pb vss vss sg13_lv_nmos w=2u l=0.13u    $ the falling edge ends every word line
.ends pulse_gen
