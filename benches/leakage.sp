* fossa idle leakage in three stopped-clock states, whole macro
.include $ROOT/benches/drive.inc
.include $ROOT/cells/fossa_macro.spice

* HOLD TIMES
* Each stopped state is held for hold, and its current is averaged over the two
* windows that end it. With CLK high the write bit lines float, and WBLB of columns
* 0 and 15 falls to about 0.2 V over some 20 us at ff, so the current still rises by
* about 2 nA after 6 us.
.param hold=10u
.param window=2u
.param t_low=20n
.param t_idle={t_low + hold}
.param t_read={t_idle + hold}
.param t_end={t_read + 5n + hold}

* SUPPLIES
* The macro alone draws from vsupply; drivers and loads sit on vdrv.
vsupply vsup 0 pwl(0 0 3n {vdd})
rsupply vsup vdd 0.5
vdrive vdrv 0 pwl(0 0 3n {vdd})

* CLOCK
* Rises at 5 and 15 ns, then stops low from 20 ns. At t_idle it rises for an idle
* cycle and stops high. At t_read it falls, and rises 5 ns later for a read, where it
* stops high again.
vclock clks 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ {t_idle} 0 {t_idle + 0.1n} {vdd} {t_read} {vdd} {t_read + 0.1n} 0
+ {t_read + 5n} 0 {t_read + 5.1n} {vdd})
xclock clks clk vdrv bench_drive4

* COMMANDS
* Critical word, code 16. Cycle 2 writes 1010. The read comes after the idle cycle,
* its enable set 1 ns after the clock falls.
vwe wes 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
vre res 0 pwl(0 0 {t_read + 1n} 0 {t_read + 1.1n} {vdd})
vlow ls 0 0
vhigh hs 0 {vdd}
xwe wes we vdrv bench_drive
xre res re vdrv bench_drive
xd0 ls d0 vdrv bench_drive
xd1 hs d1 vdrv bench_drive
xd2 ls d2 vdrv bench_drive
xd3 hs d3 vdrv bench_drive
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

* The 100 ns step limit is for the holds. Every clock and command corner is a
* breakpoint, and the error control keeps the steps short around each edge.
.csparam logic_half={vdd/2}
.csparam t_low={t_low}
.csparam t_idle={t_idle}
.csparam t_read={t_read}
.csparam t_end={t_end}
.csparam window={window}
.save i(vsupply) v(q0) v(q1) v(q2) v(q3) v(xdut.rbld15)
.tran 1n {t_end} 0 100n

.control
run
let half = logic_half

* WINDOWS
let low_early_from = t_idle - 2 * window
let low_late_from = t_idle - window
let idle_early_from = t_read - 2 * window
let idle_late_from = t_read - window
let read_early_from = t_end - 2 * window
let read_late_from = t_end - window
meas tran low_early avg i(vsupply) from=$&low_early_from to=$&low_late_from
meas tran low_late avg i(vsupply) from=$&low_late_from to=$&t_idle
meas tran idle_early avg i(vsupply) from=$&idle_early_from to=$&idle_late_from
meas tran idle_late avg i(vsupply) from=$&idle_late_from to=$&t_read
meas tran read_early avg i(vsupply) from=$&read_early_from to=$&read_late_from
meas tran read_late avg i(vsupply) from=$&read_late_from to=$&t_end

* WORD AT Q
let q_at = t_end - 1e-9
meas tran q0_end find v(q0) at=$&q_at
meas tran q1_end find v(q1) at=$&q_at
meas tran q2_end find v(q2) at=$&q_at
meas tran q3_end find v(q3) at=$&q_at

* RBL OF A STORED 1
let rbl_idle_at = t_read - 1e-9
meas tran rbl_idle find v(xdut.rbld15) at=$&rbl_idle_at
meas tran rbl_read find v(xdut.rbld15) at=$&q_at
if q0_end > half or q1_end < half or q2_end > half or q3_end < half
  echo "leakage: the word at Q is not 1010 at the end of the read hold"
  quit 1
end

* SETTLED STATES
* A state counts as settled when its late window is within 0.5 % of the early one.
let low_early_na = -low_early * 1e9
let low_late_na = -low_late * 1e9
let idle_early_na = -idle_early * 1e9
let idle_late_na = -idle_late * 1e9
let read_early_na = -read_early * 1e9
let read_late_na = -read_late * 1e9
let low_settled = abs(low_late_na - low_early_na) le 0.005 * abs(low_late_na)
let idle_settled = abs(idle_late_na - idle_early_na) le 0.005 * abs(idle_late_na)
let read_settled = abs(read_late_na - read_early_na) le 0.005 * abs(read_late_na)
echo "low_early_na = $&low_early_na"
echo "low_late_na = $&low_late_na"
echo "low_settled = $&low_settled"
echo "idle_early_na = $&idle_early_na"
echo "idle_late_na = $&idle_late_na"
echo "idle_settled = $&idle_settled"
echo "read_early_na = $&read_early_na"
echo "read_late_na = $&read_late_na"
echo "read_settled = $&read_settled"
echo "rbl_idle_v = $&rbl_idle"
echo "rbl_read_v = $&rbl_read"

let worst = low_late_na
if idle_late_na gt worst
  let worst = idle_late_na
end
if read_late_na gt worst
  let worst = read_late_na
end
let per_bit = worst / 256
echo "worst_na = $&worst"
echo "na_per_bit = $&per_bit"
if low_settled eq 0 or idle_settled eq 0 or read_settled eq 0
  echo "leakage: a stopped state has not settled"
  quit 1
end
.endc
.end
