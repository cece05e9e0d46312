* fossa write word-line pulse generator on its word-line load, width, energy and leakage
.include $ROOT/benches/drive.inc

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)}
.param wave=0

* SUPPLIES
* The pulse generator takes its supply through a 0 V source, so its own
* current is measured. The load's share on the pulse line is in it.
vsupply vsup 0 pwl(0 0 2n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vpulse_supply vdd vpg 0
vdrive vdrv 0 pwl(0 0 2n {vdd})

* CLOCK AND START
* wave 0 is one write a run, clk at 3 ns and start 300 ps later. wave 1 is
* two writes (3 ns and 13 ns), then clk stopped high with start high from
* 23 ns, start low from 43 ns and clk stopped low from 63 ns.
vclock0 clk0 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vclock1 clk1 0 pwl(0 0 3n 0 3.1n {vdd} 7.9n {vdd} 8n 0 13n 0 13.1n {vdd} 17.9n {vdd} 18n 0
+ 23n 0 23.1n {vdd} 63n {vdd} 63.1n 0)
vstart0 start0 0 pulse(0 {vdd} 3.3n 100p 100p 4.6n 10n)
vstart1 start1 0 pwl(0 0 3.3n 0 3.4n {vdd} 7.9n {vdd} 8n 0 13.3n 0 13.4n {vdd} 17.9n {vdd} 18n 0
+ 23.3n 0 23.4n {vdd} 43n {vdd} 43.1n 0)
bclock clks 0 v={wave > 0.5 ? v(clk1) : v(clk0)}
bstart starts 0 v={wave > 0.5 ? v(start1) : v(start0)}
xclock clks clk vdrv bench_drive4
xstart starts start vdrv bench_drive

* CODE AND ROW SELECT
vpw0 pw0s 0 {bit0*vdd}
vpw1 pw1s 0 {bit1*vdd}
vpw2 pw2s 0 {bit2*vdd}
vpw3 pw3s 0 {bit3*vdd}
vpw4 pw4s 0 {bit4*vdd}
xpw0 pw0s pw0 vdrv bench_drive
xpw1 pw1s pw1 vdrv bench_drive
xpw2 pw2s pw2 vdrv bench_drive
xpw3 pw3s pw3 vdrv bench_drive
xpw4 pw4s pw4 vdrv bench_drive
vhigh hs 0 {vdd}
vlow ls 0 0
xselect hs rs15 vdrv bench_drive
xdeselect ls rsoff vdrv bench_drive

* WRITE WORD LINE
* as the booster bench: all sixteen drivers on the rail, row 15 selected
xpulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vpg 0 pulse_gen
xbooster pulse clk vwwl vdd 0 booster
xwwl0 rsoff pulse vwwl wwld0 vdd 0 wwl_driver
xwwl1 rsoff pulse vwwl wwld1 vdd 0 wwl_driver
xwwl2 rsoff pulse vwwl wwld2 vdd 0 wwl_driver
xwwl3 rsoff pulse vwwl wwld3 vdd 0 wwl_driver
xwwl4 rsoff pulse vwwl wwld4 vdd 0 wwl_driver
xwwl5 rsoff pulse vwwl wwld5 vdd 0 wwl_driver
xwwl6 rsoff pulse vwwl wwld6 vdd 0 wwl_driver
xwwl7 rsoff pulse vwwl wwld7 vdd 0 wwl_driver
xwwl8 rsoff pulse vwwl wwld8 vdd 0 wwl_driver
xwwl9 rsoff pulse vwwl wwld9 vdd 0 wwl_driver
xwwl10 rsoff pulse vwwl wwld10 vdd 0 wwl_driver
xwwl11 rsoff pulse vwwl wwld11 vdd 0 wwl_driver
xwwl12 rsoff pulse vwwl wwld12 vdd 0 wwl_driver
xwwl13 rsoff pulse vwwl wwld13 vdd 0 wwl_driver
xwwl14 rsoff pulse vwwl wwld14 vdd 0 wwl_driver
xwwl15 rs15 pulse vwwl wwld15 vdd 0 wwl_driver

* WIRES AND ARRAY
* Every word line runs through the resistance of its drawn line into the
* extracted cut (array_cut): row 15 whole and a load cell at every other place,
* so each line carries its extracted wiring and the access gates of its 16
* cells. Read word lines are idle low and the bit lines sit at VDD, as in a
* write's half-selected columns. The VWWL rail keeps its estimate.
xwires wwld0 wwld1 wwld2 wwld3 wwld4 wwld5 wwld6 wwld7 wwld8 wwld9 wwld10 wwld11 wwld12 wwld13 wwld14 wwld15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vwwl 0 wireload16
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vdd 0 array_cut

.control
save v(vdd) v(wwl15) v(pulse) i(vpulse_supply)
let previous = -1
let previous_code = -10
let step_min = 1e6
let step_max = -1e6

* WIDTH AGAINST CODE
* word line 15 at its far end, through half of VDD; steps between
* neighbouring codes of the list only
foreach code 0 1 2 3 4 15 16 17 30 31
  alterparam code = $code
  alterparam wave = 0
  reset
  tran 2p 7.5n
  let points = length(time)
  let stop = time[points - 1]
  if stop < 7.4e-9
    echo error: the transient of code $code stopped at $&stop s
    quit 1
  end
  let half = v(vdd)[points - 1] / 2
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(wwl15)=$&half rise=1 from=3n
  meas tran t_fall when v(wwl15)=$&half fall=1 from=3n
  if t_rise < 0 or t_fall < t_rise
    echo error: no word-line pulse at code $code
    quit 1
  end
  let width = (t_fall - t_rise) * 1e9
  echo twl_ns_$code = $&width
  let this_code = $code
  if this_code = previous_code + 1
    let step = (width - previous) * 1000
    echo step_ps_$code = $&step
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let previous = width
  let previous_code = this_code
end
echo step_min_ps = $&step_min
echo step_max_ps = $&step_max

* ENERGY AND LEAKAGE
* code 3; the second write from 12.9 ns to 22.9 ns includes the reset at
* the clock fall. Leakage is the mean over the last 5 ns of each stop.
alterparam code = 3
alterparam wave = 1
reset
tran 5p 83n
let points = length(time)
let stop = time[points - 1]
if stop < 82.9e-9
  echo error: the energy transient stopped at $&stop s
  quit 1
end
let power = v(vdd) * i(vpulse_supply)
let energy = -1
let high_start_high = -1
let high_start_low = -1
let low = -1
meas tran energy integ power from=12.9n to=22.9n
meas tran high_start_high avg i(vpulse_supply) from=38n to=43n
meas tran high_start_low avg i(vpulse_supply) from=58n to=63n
meas tran low avg i(vpulse_supply) from=78n to=83n
let energy_fj = energy * 1e15
let leak_high_nA = high_start_high * 1e9
let leak_high_idle_nA = high_start_low * 1e9
let leak_low_nA = low * 1e9
echo energy_code3_fj = $&energy_fj
echo leak_clk_high_na = $&leak_high_nA
echo leak_clk_high_idle_na = $&leak_high_idle_nA
echo leak_clk_low_na = $&leak_low_nA
quit 0
.endc
.end
