* fossa half-select flips of the critical row, longest code
.include $ROOT/benches/drive.inc
.include $ROOT/cells/fossa_cut.spice

* SUPPLIES
vsupply vsup 0 pwl(0 0 3n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 pwl(0 0 3n {vdd})

* CLOCK
vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4

* COMMANDS
* Row 15 throughout, code 31, a write every cycle from cycle 2. Cycles 2 to 5
* write groups 0 to 3 with 5, A, 3, C; cycles 6 to 9 write them again with
* the complements A, 5, C, 3. Group bits a1 a0 and data move 1 ns after clk falls.
vwe wes 0 pwl(0 0 21n 0 21.1n {vdd})
va0 a0s 0 pwl(0 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0 71n 0 71.1n {vdd} 81n {vdd} 81.1n 0 91n 0 91.1n {vdd})
va1 a1s 0 pwl(0 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 81n 0 81.1n {vdd})
* bit 0: 1 0 1 0, then 0 1 0 1
vd0 d0s 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 71n 0 71.1n {vdd} 81n {vdd} 81.1n 0 91n 0 91.1n {vdd})
* bit 1: 0 1 1 0, then 1 0 0 1
vd1 d1s 0 pwl(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd} 71n {vdd} 71.1n 0 91n 0 91.1n {vdd})
* bit 2: 1 0 0 1, then 0 1 1 0
vd2 d2s 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0 71n 0 71.1n {vdd} 91n {vdd} 91.1n 0)
* bit 3: 0 1 0 1, then 1 0 1 0
vd3 d3s 0 pwl(0 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd} 61n {vdd} 71n {vdd} 71.1n 0 81n 0 81.1n {vdd} 91n {vdd} 91.1n 0)
vlow ls 0 0
vhigh hs 0 {vdd}
xwe wes we vdrv bench_drive
xre ls re vdrv bench_drive
xd0 d0s d0 vdrv bench_drive
xd1 d1s d1 vdrv bench_drive
xd2 d2s d2 vdrv bench_drive
xd3 d3s d3 vdrv bench_drive
xa0 a0s a0 vdrv bench_drive
xa1 a1s a1 vdrv bench_drive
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
xload0 ql0 q0 vdrv 0 sg13g2_buf_1
xload1 ql1 q1 vdrv 0 sg13g2_buf_1
xload2 ql2 q2 vdrv 0 sg13g2_buf_1
xload3 ql3 q3 vdrv 0 sg13g2_buf_1

.save v(clk) v(xdut.xarray.xc15_0.q) v(xdut.xarray.xc15_1.q) v(xdut.xarray.xc15_2.q) v(xdut.xarray.xc15_3.q)
+ v(xdut.xarray.xc15_4.q) v(xdut.xarray.xc15_5.q) v(xdut.xarray.xc15_6.q) v(xdut.xarray.xc15_7.q)
+ v(xdut.xarray.xc15_8.q) v(xdut.xarray.xc15_9.q) v(xdut.xarray.xc15_10.q) v(xdut.xarray.xc15_11.q)
+ v(xdut.xarray.xc15_12.q) v(xdut.xarray.xc15_13.q) v(xdut.xarray.xc15_14.q) v(xdut.xarray.xc15_15.q)
.tran 0.1n 106n

.control
set wr_singlescale
set wr_vecnames
run
wrdata halfselect.txt v(clk) v(xdut.xarray.xc15_0.q) v(xdut.xarray.xc15_1.q) v(xdut.xarray.xc15_2.q) v(xdut.xarray.xc15_3.q) v(xdut.xarray.xc15_4.q) v(xdut.xarray.xc15_5.q) v(xdut.xarray.xc15_6.q) v(xdut.xarray.xc15_7.q) v(xdut.xarray.xc15_8.q) v(xdut.xarray.xc15_9.q) v(xdut.xarray.xc15_10.q) v(xdut.xarray.xc15_11.q) v(xdut.xarray.xc15_12.q) v(xdut.xarray.xc15_13.q) v(xdut.xarray.xc15_14.q) v(xdut.xarray.xc15_15.q)
.endc
.end
