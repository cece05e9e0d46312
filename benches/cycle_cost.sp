* fossa cycle cost: whole macro, write, read, write, idle
.include $ROOT/benches/drive.inc
.include $ROOT/cells/fossa_macro.spice

* SUPPLIES
vsupply vsup 0 pwl(0 0 5n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 pwl(0 0 5n {vdd})

* CLOCK
* rising edges at 25, 35, 45 and 55 ns carry the four measured cycles
vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4

* COMMANDS
* critical word (row 15, group 3) at code 31: write 1111, read, write 0000, idle;
* inputs move 1 ns after clk falls
vwe wes 0 pwl(0 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
vre res 0 pwl(0 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0)
vdata ds 0 pwl(0 0 8n 0 8.1n {vdd} 41n {vdd} 41.1n 0)
* the held-high inputs rise once the supply is up; see doc/failures.rst
vhigh hs 0 pwl(0 0 8n 0 8.1n {vdd})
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

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_macro

* OUTPUT LOADS
xload0 ql0 q0 vdrv 0 sg13g2_buf_1
xload1 ql1 q1 vdrv 0 sg13g2_buf_1
xload2 ql2 q2 vdrv 0 sg13g2_buf_1
xload3 ql3 q3 vdrv 0 sg13g2_buf_1

* RUN
* one transient; the script splits its timepoints by cycle from the saved time axis
* and shares the CPU time out by them. A 0.5 ns step limit stops with "timestep too
* small" in the supply ramp at ss (doc/failures.rst), 0.2 ns does not.
* The header's reltol of 1e-4 holds here. At the function bench's 1e-3 this deck
* stops with "timestep too small" in the first write at ss (doc/failures.rst).
.save v(clk) v(q3)
.control
set wr_singlescale
tran 0.2n 60n
rusage time tranpoints traniter
wrdata cost_time.txt v(clk)
meas tran q3_read find v(q3) at=39.5n
.endc
.end
