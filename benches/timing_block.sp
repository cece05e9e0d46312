* timing block: clock phases, latch capture, leakage and write energy
.include $ROOT/benches/drive.inc
.include $ROOT/cells/timing.spice
.include $ROOT/cells/timing_loads.spice

* SUPPLIES
* The block alone draws from vblock, and the drivers sit on vdrv.
vblock vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* CLOCK
* Rises at 5 ns + 10 n up to 45 ns, stops low from 50 ns and high from 60 ns.
vclock clks 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd}
+ 50n {vdd} 50.1n 0 60n 0 60.1n {vdd})
xclock clks clk vdrv bench_drive4

* COMMANDS
* Cycle 1 writes, 2 reads, 3 and 4 write with every data bit rising and then
* falling, 5 asks for both. Inputs move 1 ns after clk falls. a0 moves 0.5 ns
* after the rising edges of cycles 1 and 2, so it must wait for clk to fall.
vwe wes 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 51n {vdd} 51.1n 0)
vre res 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
vdata ds 0 pwl(0 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
va0 a0s 0 pwl(0 0 5.5n 0 5.6n {vdd} 15.5n {vdd} 15.6n 0)
vsetup a1s 0 pulse(0 {vdd} 1u 100p 100p 1u 2u)
vhold a2s 0 pulse({vdd} 0 1u 100p 100p 1u 2u)
vlow ls 0 0
xwe wes we vdrv bench_drive
xre res re vdrv bench_drive
xd0 ds d0 vdrv bench_drive
xd1 ds d1 vdrv bench_drive
xd2 ds d2 vdrv bench_drive
xd3 ds d3 vdrv bench_drive
xa0 a0s a0 vdrv bench_drive
xa1 a1s a1 vdrv bench_drive
xa2 a2s a2 vdrv bench_drive
xa3 ls a3 vdrv bench_drive
xa4 ls a4 vdrv bench_drive
xa5 ls a5 vdrv bench_drive
xpw0 ls pw0 vdrv bench_drive
xpw1 ls pw1 vdrv bench_drive
xpw2 ls pw2 vdrv bench_drive
xpw3 ls pw3 vdrv bench_drive
xpw4 ls pw4 vdrv bench_drive

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4
+ la0 la1 la2 la3 la4 la5 ld0 ld1 ld2 ld3 lpw0 lpw1 lpw2 lpw3 lpw4 ck pcb wph rph wstart vdd 0 timing

* NEXT STAGES
* The macro's periphery without its array, on its own supply, so that every output
* drives the blocks it drives in the macro and vblock carries the timing block alone.
* The array is left out, and its lines keep only their resistance
* (cells/wireload16.spice), which no output of the timing block drives.
vloads vdl 0 {vdd}
xloads la0 la1 la2 la3 la4 la5 ld0 ld1 ld2 ld3 lpw0 lpw1 lpw2 lpw3 lpw4 ck pcb wph rph wstart
+ q0 q1 q2 q3 vdl 0 timing_loads
xqload0 ql0 q0 vdrv 0 sg13g2_buf_1
xqload1 ql1 q1 vdrv 0 sg13g2_buf_1
xqload2 ql2 q2 vdrv 0 sg13g2_buf_1
xqload3 ql3 q3 vdrv 0 sg13g2_buf_1

.csparam half={vdd/2}
.csparam tenth={vdd/10}
.csparam ninetenths={0.9*vdd}
.csparam supply={vdd}
.save v(clk) v(ck) v(pcb) v(wph) v(rph) v(wstart) v(a0) v(la0) v(a1) v(la1) v(a2) v(la2) v(d0) v(ld0) i(vblock)
* The step stays at 20 ps, finer than the macro decks, and the setup and hold
* runs take 10 ps.
.tran 20p 72n

.control
run

* CLOCK RISING
meas tran ck_rise trig v(clk) val=$&half rise=1 targ v(ck) val=$&half rise=1
meas tran pcb_rise trig v(clk) val=$&half rise=1 targ v(pcb) val=$&half rise=1
meas tran wph_rise trig v(clk) val=$&half rise=1 targ v(wph) val=$&half rise=1
meas tran wstart_rise trig v(clk) val=$&half rise=1 targ v(wstart) val=$&half rise=1
meas tran rph_rise trig v(clk) val=$&half rise=2 targ v(rph) val=$&half rise=1

* CLOCK FALLING
meas tran ck_fall trig v(clk) val=$&half fall=1 targ v(ck) val=$&half fall=1
meas tran pcb_fall trig v(clk) val=$&half fall=1 targ v(pcb) val=$&half fall=1
meas tran wph_fall trig v(clk) val=$&half fall=1 targ v(wph) val=$&half fall=1
meas tran wstart_fall trig v(clk) val=$&half fall=1 targ v(wstart) val=$&half fall=1
meas tran rph_fall trig v(clk) val=$&half fall=2 targ v(rph) val=$&half fall=1
meas tran la0_rise trig v(clk) val=$&half fall=1 targ v(la0) val=$&half rise=1
meas tran la0_fall trig v(clk) val=$&half fall=2 targ v(la0) val=$&half fall=1

* OPEN LATCH
meas tran ld0_rise trig v(d0) val=$&half rise=1 targ v(ld0) val=$&half rise=1
meas tran ld0_fall trig v(d0) val=$&half fall=1 targ v(ld0) val=$&half fall=1

* READ PHASE STAYS LOW IN A WRITE
meas tran rph_peak_write max v(rph) from=5n to=10n
meas tran rph_peak_both max v(rph) from=45n to=50n

* HAZARD: RPH LOW BEFORE THE LATCHED ADDRESS MOVES
meas tran rph_low when v(rph)=$&tenth fall=1
meas tran la0_moves when v(la0)=$&ninetenths fall=1

* HELD THROUGH THE HIGH PHASE
meas tran la0_held1 find v(la0) at=9.9n
meas tran la0_held2 find v(la0) at=19.9n

* WRITE ENERGY AND LEAKAGE
* Two write cycles, data rising and then falling, from 20.5 to 40.5 ns.
meas tran write_charge integ i(vblock) from=20.5n to=40.5n
meas tran leak_low avg i(vblock) from=56n to=59.9n
meas tran leak_high avg i(vblock) from=66n to=71.9n

let ps = 1e12
let clk_to_ck_rise_ps = ck_rise * ps
let clk_to_ck_fall_ps = ck_fall * ps
let clk_to_pcb_rise_ps = pcb_rise * ps
let clk_to_pcb_fall_ps = pcb_fall * ps
let clk_to_wph_rise_ps = wph_rise * ps
let clk_to_wph_fall_ps = wph_fall * ps
let clk_to_wstart_rise_ps = wstart_rise * ps
let clk_to_wstart_fall_ps = wstart_fall * ps
let clk_to_rph_rise_ps = rph_rise * ps
let clk_to_rph_fall_ps = rph_fall * ps
let clk_fall_to_la0_rise_ps = la0_rise * ps
let clk_fall_to_la0_fall_ps = la0_fall * ps
let d0_to_ld0_rise_ps = ld0_rise * ps
let d0_to_ld0_fall_ps = ld0_fall * ps
let rph_peak_in_write_mv = max(rph_peak_write, rph_peak_both) * 1e3
let rph_low_to_la0_ps = (la0_moves - rph_low) * ps
let write_cycle_fj = -write_charge * supply / 2 * 1e15
let leak_clock_low_na = -leak_low * 1e9
let leak_clock_high_na = -leak_high * 1e9
echo "clk_to_ck_rise_ps = $&clk_to_ck_rise_ps"
echo "clk_to_ck_fall_ps = $&clk_to_ck_fall_ps"
echo "clk_to_pcb_rise_ps = $&clk_to_pcb_rise_ps"
echo "clk_to_pcb_fall_ps = $&clk_to_pcb_fall_ps"
echo "clk_to_wph_rise_ps = $&clk_to_wph_rise_ps"
echo "clk_to_wph_fall_ps = $&clk_to_wph_fall_ps"
echo "clk_to_wstart_rise_ps = $&clk_to_wstart_rise_ps"
echo "clk_to_wstart_fall_ps = $&clk_to_wstart_fall_ps"
echo "clk_to_rph_rise_ps = $&clk_to_rph_rise_ps"
echo "clk_to_rph_fall_ps = $&clk_to_rph_fall_ps"
echo "clk_fall_to_la0_rise_ps = $&clk_fall_to_la0_rise_ps"
echo "clk_fall_to_la0_fall_ps = $&clk_fall_to_la0_fall_ps"
echo "d0_to_ld0_rise_ps = $&d0_to_ld0_rise_ps"
echo "d0_to_ld0_fall_ps = $&d0_to_ld0_fall_ps"
echo "rph_peak_in_write_mv = $&rph_peak_in_write_mv"
echo "rph_low_to_la0_ps = $&rph_low_to_la0_ps"
echo "write_cycle_fj = $&write_cycle_fj"
echo "leak_clock_low_na = $&leak_clock_low_na"
echo "leak_clock_high_na = $&leak_clock_high_na"
if la0_held1 > half or la0_held2 < half
  echo "timing_block: a latch passed an input in the high phase"
  quit 1
end

* SETUP AND HOLD AGAINST THE RISING EDGE AT 15 NS
* a1 rises and a2 falls near the edge, and both must read high at 19.5 ns.
* Each side is bisected over the source time in ten runs, 2 ps apart at the end,
* and the last passes are then run again.
* At the limit a latch closes with its storage node near mid-supply and hangs there for
* about 0.3 ns, so the side it falls to can turn with the time step or with the other
* input's edge, and a pass need not repeat. A side whose rerun fails steps back by its
* last interval toward the safe end, at most four times, and only a pair that passes
* together is reported.
setplot const
let setup_pass = 14n
let setup_fail = 16n
let hold_pass = 16n
let hold_fail = 14n
let setup_back = 0
let hold_back = 0
let repeated = 0
let step = 0
while step < 15 and repeated = 0
  let setup_try = (setup_pass + setup_fail) / 2
  let hold_try = (hold_pass + hold_fail) / 2
  if step >= 10
    let setup_try = setup_pass - setup_back * (setup_fail - setup_pass)
    let hold_try = hold_pass + hold_back * (hold_pass - hold_fail)
  end
  alter @vsetup[pulse] = [ 0 $&supply $&setup_try 100p 100p 1u 2u ]
  alter @vhold[pulse] = [ $&supply 0 $&hold_try 100p 100p 1u 2u ]
  tran 10p 19.6n
  meas tran la1_end find v(la1) at=19.5n
  meas tran la2_end find v(la2) at=19.5n
  meas tran clk_edge when v(clk)=$&half rise=2
  meas tran a1_edge when v(a1)=$&half rise=1
  meas tran a2_edge when v(a2)=$&half fall=1
  let setup_now = (clk_edge - a1_edge) * 1e12
  let hold_now = (a2_edge - clk_edge) * 1e12
  let captured = la1_end gt half
  let held = la2_end gt half
  set setup_text = "$&setup_now"
  set hold_text = "$&hold_now"
  set captured_text = "$&captured"
  set held_text = "$&held"
  setplot const
  if step < 10
    if $captured_text > 0
      let setup_pass = setup_try
    else
      let setup_fail = setup_try
    end
    if $held_text > 0
      let hold_pass = hold_try
    else
      let hold_fail = hold_try
    end
  else
    if step = 10
      let setup_first = ($setup_text)
      let hold_first = ($hold_text)
    end
    if $captured_text > 0 and $held_text > 0
      let repeated = 1
    end
    if $captured_text = 0
      let setup_back = setup_back + 1
    end
    if $held_text = 0
      let hold_back = hold_back + 1
    end
  end
  let step = step + 1
end
echo "setup_ps = $setup_text"
echo "hold_ps = $hold_text"
if repeated = 0
  echo "timing_block: no setup and hold pair passed again within four steps back"
  quit 1
end

* PASSES THAT DID NOT REPEAT
* Each figure is how much the reported setup or hold grew against the first rerun,
* at the bisected pass, and is zero for a side whose bisected pass repeated.
let setup_unrepeated_ps = 0
let hold_unrepeated_ps = 0
let setup_interval_ps = (setup_fail - setup_pass) * 1e12
let hold_interval_ps = (hold_pass - hold_fail) * 1e12
if setup_back > 0
  let setup_unrepeated_ps = ($setup_text) - setup_first
  echo "timing_block: the bisected setup pass did not repeat, a1 moved $&setup_back step(s) of $&setup_interval_ps ps earlier"
end
if hold_back > 0
  let hold_unrepeated_ps = ($hold_text) - hold_first
  echo "timing_block: the bisected hold pass did not repeat, a2 moved $&hold_back step(s) of $&hold_interval_ps ps later"
end
echo "setup_unrepeated_ps = $&setup_unrepeated_ps"
echo "hold_unrepeated_ps = $&hold_unrepeated_ps"
.endc
.end
