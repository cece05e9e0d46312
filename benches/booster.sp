* fossa write word-line booster on its full rail load, shortest and longest code
.include $ROOT/benches/drive.inc

* SUPPLIES
* macro supply ramps through 0.5 ohm, bench drivers have their own
vsupply vsup 0 pwl(0 0 2n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 pwl(0 0 2n {vdd})

* CLOCK AND START
* clk rises at 5 ns + 10 n. start follows 300 ps later, about the decode
* replica in the timing block, and falls with clk.
vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4
vstart starts 0 pulse(0 {vdd} 5.3n 100p 100p 4.6n 10n)
xstart starts start vdrv bench_drive

* CODE AND ROW SELECT
* Code 31 in the first write, which follows the supply ramp, code 0 in the
* second and code 31 in the third. The code moves 1 ns after clk falls. Row 15
* is selected and the other fifteen rows are held off.
vhigh hs 0 {vdd}
vlow ls 0 0
vcode codes 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd})
xpw0 codes pw0 vdrv bench_drive
xpw1 codes pw1 vdrv bench_drive
xpw2 codes pw2 vdrv bench_drive
xpw3 codes pw3 vdrv bench_drive
xpw4 codes pw4 vdrv bench_drive
xselect hs rs15 vdrv bench_drive
xdeselect ls rsoff vdrv bench_drive

* WRITE WORD LINE
xpulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vdd 0 pulse_gen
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
* write's half-selected columns. The VWWL rail and the drivers' n-well keep their estimates, in wireload16.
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
save v(vdd) v(pulse) v(vwwl) v(wwld15) v(wwl15) v(xbooster.bottom)
* A 10 ps step limit read within 0.6 mV and 0.4 ps of a 2 ps one at tt on the
* extracted cut (boost_code0 -21.2 against -21.8 mV, wwl_max 1.2187 against
* 1.2185 V), in 55 s against 194 s.
tran 10p 31n
wrdata booster.txt v(pulse) v(vwwl) v(wwl15)

* RUN CHECK
let points = length(time)
if points < 100
  echo error: the transient stopped at the start
  quit 1
end
let stop = time[points - 1]
if stop < 30.9e-9
  echo error: the transient stopped at $&stop s
  quit 1
end

* EDGES
* The first write follows the supply ramp and is not measured. The kick starts
* when the bottom plate passes 10 % of VDD.
let supply = v(vdd)[points - 1]
let half = supply / 2
let kick_level = supply / 10
let end_level = supply * 0.9
let t_rise0 = -1
let t_kick0 = -1
let peak0 = -1
let t_rise = -1
let t_fall = -1
let t_kick = -1
let t_end = -1
let line_near = -1
let line_far = -1
let line_before = -1
let rail_start = -1
let rail_end = -1

* CODE 0
* The peak, not the kick, shows whether code 0 is boosted, because a kick that
* comes after the word line has fallen lifts nothing. A short pulse may end
* before any kick, and the kick delay is then left at -1.
let bottom0 = -1
meas tran t_rise0 when v(wwl15)=$&half rise=1 from=15n to=25n
meas tran peak0 max v(wwl15) from=15n to=25n
meas tran bottom0 max v(xbooster.bottom) from=15n to=25n
if t_rise0 < 0 or peak0 < 0 or bottom0 < -0.5
  echo error: the code 0 word line was not found
  quit 1
end
if bottom0 > kick_level
  meas tran t_kick0 when v(xbooster.bottom)=$&kick_level rise=1 from=15n to=25n
end

* CODE 31
* The droop is the rail's slope between 0.2 ns after the kick and 0.1 ns
* before pulse starts to fall (90 % of VDD), times the word-line width. The
* edges themselves couple into the rail and are left out.
meas tran t_rise when v(wwl15)=$&half rise=1 from=25n
meas tran t_fall when v(wwl15)=$&half fall=1 from=25n
meas tran t_kick when v(xbooster.bottom)=$&kick_level rise=1 from=25n
meas tran t_end when v(pulse)=$&end_level fall=1 from=25n
if t_rise < 0 or t_fall < 0 or t_kick < 0 or t_end < 0
  echo error: an edge of the code 31 write was not found
  quit 1
end
if t_fall < t_rise or t_kick < t_rise or t_end < t_kick
  echo error: the edges of the code 31 write are out of order
  quit 1
end
meas tran line_near max v(wwld15) from=25n to=31n
meas tran line_far max v(wwl15) from=25n to=31n
meas tran line_before find v(wwl15) at=$&t_kick
let t_settled = t_kick + 0.2e-9
let t_last = t_end - 0.1e-9
if t_last < t_settled + 0.5e-9
  echo error: the boosted part of the pulse is too short for the droop
  quit 1
end
meas tran rail_start find v(vwwl) at=$&t_settled
meas tran rail_end find v(vwwl) at=$&t_last
if line_near < 0 or line_far < 0 or line_before < 0 or rail_start < 0 or rail_end < 0
  echo error: a level of the code 31 write was not found
  quit 1
end

* FIGURES
let wwl_max = line_near
if line_far > line_near
  let wwl_max = line_far
end
let width = (t_fall - t_rise) * 1e9
let droop = (rail_start - rail_end) / (t_last - t_settled) * (t_fall - t_rise) * 1000
let kick_delay = (t_kick - t_rise) * 1e12
let boost0 = (peak0 - supply) * 1000
let kick_delay0 = -1
if t_kick0 > 0
  let kick_delay0 = (t_kick0 - t_rise0) * 1e12
end
echo wwl_max_v = $&wwl_max
echo wwl_before_kick_v = $&line_before
echo droop_mv = $&droop
echo pulse_ns = $&width
echo kick_delay_ps = $&kick_delay
echo wwl_peak_code0_v = $&peak0
echo boost_code0_mv = $&boost0
echo kick_delay_code0_ps = $&kick_delay0
quit 0
.endc
.end
