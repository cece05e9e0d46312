* fossa array leakage, drawn 16 x 16 array alone
.include $ROOT/benches/drive.inc

* SUPPLIES
* The array alone draws from vsupply. Line drivers sit on vdrv, and each
* bit-line group is read through its own ammeter, because the lines at VDD
* feed the access and read-stack leakage of the cells.
vsupply vsup 0 pwl(0 0 3n {vdd})
rsupply vsup vdd 0.5
vdrive vdrv 0 pwl(0 0 3n {vdd})

* CHECKERBOARD WRITE
* Cell (r, c) stores Q = 1 where r + c is odd. Row r is written from 5 + 2 r ns
* for 1.2 ns with its word line at VDD, one row at a time so that each bit-line
* driver fights one cell a line. Data moves 0.5 ns ahead of each word line, and
* every bit line is back at VDD from 36.6 ns.
vwwl0 ws0 0 pulse(0 {vdd} 5n 0.1n 0.1n 1.1n 100n)
vwwl1 ws1 0 pulse(0 {vdd} 7n 0.1n 0.1n 1.1n 100n)
vwwl2 ws2 0 pulse(0 {vdd} 9n 0.1n 0.1n 1.1n 100n)
vwwl3 ws3 0 pulse(0 {vdd} 11n 0.1n 0.1n 1.1n 100n)
vwwl4 ws4 0 pulse(0 {vdd} 13n 0.1n 0.1n 1.1n 100n)
vwwl5 ws5 0 pulse(0 {vdd} 15n 0.1n 0.1n 1.1n 100n)
vwwl6 ws6 0 pulse(0 {vdd} 17n 0.1n 0.1n 1.1n 100n)
vwwl7 ws7 0 pulse(0 {vdd} 19n 0.1n 0.1n 1.1n 100n)
vwwl8 ws8 0 pulse(0 {vdd} 21n 0.1n 0.1n 1.1n 100n)
vwwl9 ws9 0 pulse(0 {vdd} 23n 0.1n 0.1n 1.1n 100n)
vwwl10 ws10 0 pulse(0 {vdd} 25n 0.1n 0.1n 1.1n 100n)
vwwl11 ws11 0 pulse(0 {vdd} 27n 0.1n 0.1n 1.1n 100n)
vwwl12 ws12 0 pulse(0 {vdd} 29n 0.1n 0.1n 1.1n 100n)
vwwl13 ws13 0 pulse(0 {vdd} 31n 0.1n 0.1n 1.1n 100n)
vwwl14 ws14 0 pulse(0 {vdd} 33n 0.1n 0.1n 1.1n 100n)
vwwl15 ws15 0 pulse(0 {vdd} 35n 0.1n 0.1n 1.1n 100n)
vdata_even des 0 pwl(0 0 3n {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0 10.5n 0 10.6n {vdd}
+ 12.5n {vdd} 12.6n 0 14.5n 0 14.6n {vdd} 16.5n {vdd} 16.6n 0 18.5n 0 18.6n {vdd} 20.5n {vdd} 20.6n 0
+ 22.5n 0 22.6n {vdd} 24.5n {vdd} 24.6n 0 26.5n 0 26.6n {vdd} 28.5n {vdd} 28.6n 0 30.5n 0 30.6n {vdd}
+ 32.5n {vdd} 32.6n 0 34.5n 0 34.6n {vdd})
vdata_odd dos 0 pwl(0 0 3n {vdd} 6.5n {vdd} 6.6n 0 8.5n 0 8.6n {vdd} 10.5n {vdd} 10.6n 0 12.5n 0 12.6n {vdd}
+ 14.5n {vdd} 14.6n 0 16.5n 0 16.6n {vdd} 18.5n {vdd} 18.6n 0 20.5n 0 20.6n {vdd} 22.5n {vdd} 22.6n 0
+ 24.5n {vdd} 24.6n 0 26.5n 0 26.6n {vdd} 28.5n {vdd} 28.6n 0 30.5n 0 30.6n {vdd} 32.5n {vdd} 32.6n 0
+ 34.5n {vdd} 34.6n 0 36.5n 0 36.6n {vdd})
vlow ls 0 0
vhigh hs 0 pwl(0 0 3n {vdd})

* LINE DRIVERS
* A kit buffer for each word line, and one for each group of eight bit lines
xwwl0 ws0 wwl0 vdrv bench_drive
xwwl1 ws1 wwl1 vdrv bench_drive
xwwl2 ws2 wwl2 vdrv bench_drive
xwwl3 ws3 wwl3 vdrv bench_drive
xwwl4 ws4 wwl4 vdrv bench_drive
xwwl5 ws5 wwl5 vdrv bench_drive
xwwl6 ws6 wwl6 vdrv bench_drive
xwwl7 ws7 wwl7 vdrv bench_drive
xwwl8 ws8 wwl8 vdrv bench_drive
xwwl9 ws9 wwl9 vdrv bench_drive
xwwl10 ws10 wwl10 vdrv bench_drive
xwwl11 ws11 wwl11 vdrv bench_drive
xwwl12 ws12 wwl12 vdrv bench_drive
xwwl13 ws13 wwl13 vdrv bench_drive
xwwl14 ws14 wwl14 vdrv bench_drive
xwwl15 ws15 wwl15 vdrv bench_drive
xrwl ls rwl vdrv bench_drive4
xwbl_even des wble_d vdrv bench_drive4
xwbl_odd dos wblo_d vdrv bench_drive4
xwblb_even dos wblbe_d vdrv bench_drive4
xwblb_odd des wblbo_d vdrv bench_drive4
xrbl hs rbl_d vdrv bench_drive4
vmeter_wble wble_d wble 0
vmeter_wblo wblo_d wblo 0
vmeter_wblbe wblbe_d wblbe 0
vmeter_wblbo wblbo_d wblbo 0
vmeter_rbl rbl_d rbl 0

* ARRAY
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wble wblo wble wblo wble wblo wble wblo wble wblo wble wblo wble wblo wble wblo
+ wblbe wblbo wblbe wblbo wblbe wblbo wblbe wblbo wblbe wblbo wblbe wblbo wblbe wblbo wblbe wblbo
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl
+ vdd 0 array16x16

.csparam logic_high={0.7*vdd}
.csparam logic_low={0.3*vdd}
.save i(vsupply) i(vmeter_wble) i(vmeter_wblo) i(vmeter_wblbe) i(vmeter_wblbo) i(vmeter_rbl)
+ v(xarray.xc0_0.q) v(xarray.xc0_1.q) v(xarray.xc1_0.q) v(xarray.xc1_1.q)
+ v(xarray.xc8_7.q) v(xarray.xc15_15.q) v(xarray.xc15_0.q)
.tran 0.1n 50n

.control
run

* PATTERN CHECK
meas tran q0_0 find v(xarray.xc0_0.q) at=48n
meas tran q0_1 find v(xarray.xc0_1.q) at=48n
meas tran q1_0 find v(xarray.xc1_0.q) at=48n
meas tran q1_1 find v(xarray.xc1_1.q) at=48n
meas tran q8_7 find v(xarray.xc8_7.q) at=48n
meas tran q15_15 find v(xarray.xc15_15.q) at=48n
meas tran q15_0 find v(xarray.xc15_0.q) at=48n
if q0_0 > logic_low or q1_1 > logic_low or q15_15 > logic_low
  echo "array_leakage: a cell meant to hold 0 holds 1"
  quit 1
end
if q0_1 < logic_high or q1_0 < logic_high or q8_7 < logic_high or q15_0 < logic_high
  echo "array_leakage: a cell meant to hold 1 holds 0"
  quit 1
end

* IDLE CURRENT
* Supply current into the array is the vdd pin's plus what the bit lines
* carry in, averaged once the cells have settled.
let total = -i(vsupply) + i(vmeter_wble) + i(vmeter_wblo) + i(vmeter_wblbe) + i(vmeter_wblbo) + i(vmeter_rbl)
meas tran idle_amp avg total from=40n to=50n
meas tran pin_amp avg i(vsupply) from=40n to=50n
let per_bit = idle_amp / 256 * 1e9
let pin_share = -pin_amp / idle_amp
echo "na_per_bit = $&per_bit"
echo "vdd_pin_share = $&pin_share"
.endc
.end
