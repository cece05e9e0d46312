* fossa write word-line pulse generator, width order near the carries under mismatch
.include $ROOT/benches/drive.inc

.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)}

* SUPPLIES
vsupply vsup 0 pwl(0 0 2n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 pwl(0 0 2n {vdd})

* CLOCK AND START
vclock clks 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4
vstart starts 0 pulse(0 {vdd} 3.3n 100p 100p 4.6n 10n)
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

* PULSE LINE LOAD
* The booster and all sixteen drivers load the pulse line as in the macro.
* Each word line is a lumped 30 fF in place of the wire and cell load, so the
* width is read at the pulse line, where the generator's own spread shows.
xpulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vdd 0 pulse_gen
xbooster pulse clk vwwl vdd 0 booster
xwwl0 rsoff pulse vwwl wwl0 vdd 0 wwl_driver
xwwl1 rsoff pulse vwwl wwl1 vdd 0 wwl_driver
xwwl2 rsoff pulse vwwl wwl2 vdd 0 wwl_driver
xwwl3 rsoff pulse vwwl wwl3 vdd 0 wwl_driver
xwwl4 rsoff pulse vwwl wwl4 vdd 0 wwl_driver
xwwl5 rsoff pulse vwwl wwl5 vdd 0 wwl_driver
xwwl6 rsoff pulse vwwl wwl6 vdd 0 wwl_driver
xwwl7 rsoff pulse vwwl wwl7 vdd 0 wwl_driver
xwwl8 rsoff pulse vwwl wwl8 vdd 0 wwl_driver
xwwl9 rsoff pulse vwwl wwl9 vdd 0 wwl_driver
xwwl10 rsoff pulse vwwl wwl10 vdd 0 wwl_driver
xwwl11 rsoff pulse vwwl wwl11 vdd 0 wwl_driver
xwwl12 rsoff pulse vwwl wwl12 vdd 0 wwl_driver
xwwl13 rsoff pulse vwwl wwl13 vdd 0 wwl_driver
xwwl14 rsoff pulse vwwl wwl14 vdd 0 wwl_driver
xwwl15 rs15 pulse vwwl wwl15 vdd 0 wwl_driver
cnwell vwwl 0 48f
cline0 wwl0 0 30f
cline1 wwl1 0 30f
cline2 wwl2 0 30f
cline3 wwl3 0 30f
cline4 wwl4 0 30f
cline5 wwl5 0 30f
cline6 wwl6 0 30f
cline7 wwl7 0 30f
cline8 wwl8 0 30f
cline9 wwl9 0 30f
cline10 wwl10 0 30f
cline11 wwl11 0 30f
cline12 wwl12 0 30f
cline13 wwl13 0 30f
cline14 wwl14 0 30f
cline15 wwl15 0 30f

.control
save v(vdd) v(pulse)
let previous = -1
let previous_code = -10
let step_min = 1e6
let step_max = -1e6
foreach code 0 1 2 3 4 14 15 16 17 31
  alterparam code = $code
  reset
  tran 5p 7.5n
  let points = length(time)
  let stop = time[points - 1]
  if stop < 7.4e-9
    echo error: the transient of code $code stopped at $&stop s
    quit 1
  end
  let half = v(vdd)[points - 1] / 2
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(pulse)=$&half rise=1 from=3n
  meas tran t_fall when v(pulse)=$&half fall=1 from=3n
  if t_rise < 0 or t_fall < t_rise
    echo error: no pulse at code $code
    quit 1
  end
  let width = (t_fall - t_rise) * 1e9
  echo pulse_ns_$code = $&width
  let this_code = $code
  if this_code = previous_code + 1
    let step = (width - previous) * 1000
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
quit 0
.endc
.end
