* fossa write energy and idle leakage, whole macro
.include $ROOT/benches/drive.inc
.include $ROOT/cells/fossa_macro.spice

* SUPPLIES
* The macro alone draws from vsupply; drivers and loads sit on vdrv.
vsupply vsup 0 pwl(0 0 3n {vdd})
rsupply vsup vdd 0.5
vdrive vdrv 0 pwl(0 0 3n {vdd})

* CLOCK
* Five cycles rising at 5 ns + 10 n, then held low from 50 ns so the macro idles.
vclock clks 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0)
xclock clks clk vdrv bench_drive4

* COMMANDS
* Critical word, code 16. Cycle 2 writes 0000, cycle 3 writes 1111 (every bit
* flips), cycle 4 is idle. Inputs move 1 ns after clk falls.
vwe wes 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
vdata ds 0 pwl(0 0 31n 0 31.1n {vdd})
vlow ls 0 0
vhigh hs 0 {vdd}
xwe wes we vdrv bench_drive
xre ls re vdrv bench_drive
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
xpw0 ls pw0 vdrv bench_drive
xpw1 ls pw1 vdrv bench_drive
xpw2 ls pw2 vdrv bench_drive
xpw3 ls pw3 vdrv bench_drive
xpw4 hs pw4 vdrv bench_drive

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_macro
xload0 ql0 q0 vdrv 0 sg13g2_buf_1
xload1 ql1 q1 vdrv 0 sg13g2_buf_1
xload2 ql2 q2 vdrv 0 sg13g2_buf_1
xload3 ql3 q3 vdrv 0 sg13g2_buf_1

.csparam logic_high={0.7*vdd}
.save v(vsup) i(vsupply) v(xdut.xarray.xc15_15.q) v(xdut.xarray.xc15_3.q)
.tran 50p 100n

.control
run
let power = -v(vsup) * i(vsupply)
* write window: from before the inputs of the flipping write move to the next rising edge
meas tran write_joule integ power from=30.5n to=44.9n
meas tran idle_watt avg power from=70n to=95n
meas tran idle_amp avg i(vsupply) from=70n to=95n
meas tran cell_far find v(xdut.xarray.xc15_15.q) at=44n
meas tran cell_near find v(xdut.xarray.xc15_3.q) at=44n
if cell_far < logic_high or cell_near < logic_high
  echo "supply: the flipping write did not land"
  quit 1
end
let energy = (write_joule - idle_watt * 14.4n) * 1e12
let per_bit = -idle_amp / 256 * 1e9
echo "pj_per_word = $&energy"
echo "na_per_bit = $&per_bit"
let idle_current = -idle_amp * 1e6
echo "idle_ua = $&idle_current"
.endc
.end
