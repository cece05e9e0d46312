* fossa half-select flips of the critical row, longest code
.include $ROOT/benches/drive.inc
.include $ROOT/cells/fossa_row.spice

* SUPPLIES
* The run starts from the row's stored state, so the supplies are up from the start.
vsupply vsup 0 {vdd}
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 {vdd}

* CLOCK
vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4

* COMMANDS
* Row 15 at code 31. Cycles 0 to 3 write groups 0 to 3 with 5, A, 3 and C.
* Group bits a1 a0 and data move 1 ns after clk falls.
vwe wes 0 pwl(0 {vdd} 41n {vdd} 41.1n 0)
va0 a0s 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd})
va1 a1s 0 pwl(0 0 21n 0 21.1n {vdd})
vd0 d0s 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
vd1 d1s 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
vd2 d2s 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd})
vd3 d3s 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd})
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

* The extracted row cut: row 15 whole, load cells elsewhere, and no read-out, so
* the macro has no Q pins to load.
xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 vdd 0 fossa_row

* STORED STATE
* every cell of row 15 starts at the complement of the word its group gets
.ic v(xdut.xarray.xc15_0_q)=0 v(xdut.xarray.xc15_0_qb)={vdd} v(xdut.xarray.xc15_1_q)={vdd} v(xdut.xarray.xc15_1_qb)=0 v(xdut.xarray.xc15_2_q)=0 v(xdut.xarray.xc15_2_qb)={vdd} v(xdut.xarray.xc15_3_q)={vdd} v(xdut.xarray.xc15_3_qb)=0
.ic v(xdut.xarray.xc15_4_q)={vdd} v(xdut.xarray.xc15_4_qb)=0 v(xdut.xarray.xc15_5_q)=0 v(xdut.xarray.xc15_5_qb)={vdd} v(xdut.xarray.xc15_6_q)=0 v(xdut.xarray.xc15_6_qb)={vdd} v(xdut.xarray.xc15_7_q)={vdd} v(xdut.xarray.xc15_7_qb)=0
.ic v(xdut.xarray.xc15_8_q)=0 v(xdut.xarray.xc15_8_qb)={vdd} v(xdut.xarray.xc15_9_q)={vdd} v(xdut.xarray.xc15_9_qb)=0 v(xdut.xarray.xc15_10_q)={vdd} v(xdut.xarray.xc15_10_qb)=0 v(xdut.xarray.xc15_11_q)=0 v(xdut.xarray.xc15_11_qb)={vdd}
.ic v(xdut.xarray.xc15_12_q)={vdd} v(xdut.xarray.xc15_12_qb)=0 v(xdut.xarray.xc15_13_q)=0 v(xdut.xarray.xc15_13_qb)={vdd} v(xdut.xarray.xc15_14_q)={vdd} v(xdut.xarray.xc15_14_qb)=0 v(xdut.xarray.xc15_15_q)=0 v(xdut.xarray.xc15_15_qb)={vdd}

* RUN
* reltol 1e-3 takes a sample from about 2,500 to 1,040 timepoints. Keep the
* 0.1 ns step limit, because with 0.5 ns 14 of 60 samples stopped at node vdd
* with timestep too small. abstol 1e-11 carries the sample that stopped where
* the longest pulse ends, a picoamp tolerance against microamp cell currents.
.option reltol=1e-3 abstol=1e-11
.save v(clk) v(xdut.xarray.xc15_0_q) v(xdut.xarray.xc15_1_q) v(xdut.xarray.xc15_2_q) v(xdut.xarray.xc15_3_q)
+ v(xdut.xarray.xc15_4_q) v(xdut.xarray.xc15_5_q) v(xdut.xarray.xc15_6_q) v(xdut.xarray.xc15_7_q)
+ v(xdut.xarray.xc15_8_q) v(xdut.xarray.xc15_9_q) v(xdut.xarray.xc15_10_q) v(xdut.xarray.xc15_11_q)
+ v(xdut.xarray.xc15_12_q) v(xdut.xarray.xc15_13_q) v(xdut.xarray.xc15_14_q) v(xdut.xarray.xc15_15_q)
.tran 0.1n 46n

.control
set wr_singlescale
set wr_vecnames
run
wrdata halfselect.txt v(clk) v(xdut.xarray.xc15_0_q) v(xdut.xarray.xc15_1_q) v(xdut.xarray.xc15_2_q) v(xdut.xarray.xc15_3_q) v(xdut.xarray.xc15_4_q) v(xdut.xarray.xc15_5_q) v(xdut.xarray.xc15_6_q) v(xdut.xarray.xc15_7_q) v(xdut.xarray.xc15_8_q) v(xdut.xarray.xc15_9_q) v(xdut.xarray.xc15_10_q) v(xdut.xarray.xc15_11_q) v(xdut.xarray.xc15_12_q) v(xdut.xarray.xc15_13_q) v(xdut.xarray.xc15_14_q) v(xdut.xarray.xc15_15_q)
.endc
.end
