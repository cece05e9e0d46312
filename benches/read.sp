* fossa read access on the critical cut
.include $ROOT/benches/drive.inc
.include $ROOT/cells/fossa_cut.spice

* SUPPLIES
* macro supply ramps through 0.5 ohm, drivers and loads have their own
vsupply vsup 0 pwl(0 0 3n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 pwl(0 0 3n {vdd})

* CLOCK
* 10 ns period, rising at 5 ns + 10 n, 100 ps source edges
vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4

* COMMANDS
* critical word (row 15, group 3), code 31; inputs move 1 ns after clk falls
* cycles 2, 4, 6 write 1111, 0000, 1111; cycles 3, 5, 7 read
vwe wes 0 pwl(0 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd} 71n {vdd} 71.1n 0)
vre res 0 pwl(0 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0 71n 0 71.1n {vdd} 81n {vdd} 81.1n 0)
vdata ds 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd})
vhigh hs 0 {vdd}
xwe wes we vdrv bench_drive
xre res re vdrv bench_drive
xd0 ds d0 vdrv bench_drive
xd1 ds d1 vdrv bench_drive
xd2 ds d2 vdrv bench_drive
xd3 ds d3 vdrv bench_drive
xa0 hs a0 vdrv bench_drive
xa1 hs a1 vdrv bench_drive
xa2 hs a2 vdrv bench_drive
xa3 hs a3 vdrv bench_drive
xa4 hs a4 vdrv bench_drive
xa5 hs a5 vdrv bench_drive
xpw0 hs pw0 vdrv bench_drive
xpw1 hs pw1 vdrv bench_drive
xpw2 hs pw2 vdrv bench_drive
xpw3 hs pw3 vdrv bench_drive
xpw4 hs pw4 vdrv bench_drive

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_cut

* OUTPUT LOADS
* each Q drives a kit buffer and 10 fF of wire
xload0 ql0 q0 vdrv 0 sg13g2_buf_1
xload1 ql1 q1 vdrv 0 sg13g2_buf_1
xload2 ql2 q2 vdrv 0 sg13g2_buf_1
xload3 ql3 q3 vdrv 0 sg13g2_buf_1
cwire0 q0 0 10f
cwire1 q1 0 10f
cwire2 q2 0 10f
cwire3 q3 0 10f

* reltol 1e-3 takes about half the time of the header's 1e-4 and reads 27 ps
* later at ss_1p08V_m40C (1.511 against 1.484 ns)
.option reltol=1e-3
.csparam logic_half={vdd/2}
.save v(clk) v(q0) v(q1) v(q2) v(q3)
.tran 0.1n 82n

.control
run
wrdata read.txt v(clk) v(q3)
let half = logic_half
meas tran clk_rise_r0 when v(clk)=half rise=6
meas tran q3_fall when v(q3)=half fall=1 td=50n
meas tran clk_rise_r1 when v(clk)=half rise=8
meas tran q3_rise when v(q3)=half rise=1 td=70n
meas tran q3_after_r1 find v(q3) at=39n
meas tran q3_after_r0 find v(q3) at=59n
meas tran q0_after_r0 find v(q0) at=59n
meas tran q3_after_r1b find v(q3) at=79n
if q3_after_r1 < half or q3_after_r0 > half or q0_after_r0 > half or q3_after_r1b < half
  echo "read: wrong data"
  quit 1
end
let access0 = (q3_fall - clk_rise_r0) * 1e9
let access1 = (q3_rise - clk_rise_r1) * 1e9
let worst = access0
if access1 > access0
  let worst = access1
end
echo "access_read0_ns = $&access0"
echo "access_read1_ns = $&access1"
echo "access_ns = $&worst"
.endc
.end
