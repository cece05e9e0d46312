* timing: clock phases and input latch capture

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/timing.spice

* DEVICE UNDER TEST
xdut clk a0 0 0 0 0 0 d0 0 0 0 we re 0 0 0 0 0
+ la0 la1 la2 la3 la4 la5 ld0 ld1 ld2 ld3 lpw0 lpw1 lpw2 lpw3 lpw4 ck pcb wph rph wstart vdd 0 timing

vdd vdd 0 {vdd}

* DRIVERS
* clk rises at 5, 15 and 25 ns. Cycle 1 writes, cycle 2 reads and cycle 3 asks
* for both, where the write must win. a0 and d0 change 1 ns after the falling
* edge at 10 ns and again 0.5 ns after the rising edge at 15 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vwe we_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd})
vre re_src 0 pwl(0 0 11n 0 11.1n {vdd})
va0 a0_src 0 pwl(0 0 11n 0 11.1n {vdd} 15.5n {vdd} 15.6n 0)
vd0 d0_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 15.5n 0 15.6n {vdd})
rclk clk_src clk_in 1k
rwe we_src we_in 1k
rre re_src re_in 1k
ra0 a0_src a0_in 1k
rd0 d0_src d0_in 1k
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbwe we we_in vdd 0 sg13g2_buf_1
xbre re re_in vdd 0 sg13g2_buf_1
xba0 a0 a0_in vdd 0 sg13g2_buf_1
xbd0 d0 d0_in vdd 0 sg13g2_buf_1

* WIRE LOADS
cclk clk 0 10f
cwe we 0 10f
cre re 0 10f
ca0 a0 0 10f
cd0 d0 0 10f

* NEXT STAGES
cck ck 0 100f
cpcb pcb 0 60f
cwph wph 0 15f
crph rph 0 40f
cwstart wstart 0 5f
cla0 la0 0 15f
cld0 ld0 0 15f

.csparam half={vdd/2}
.csparam tenth={vdd/10}
.csparam ninetenths={0.9*vdd}

.tran 2p 32n

.control
save clk pcb ck wph rph wstart la0 ld0
run

* CLOCK TO PHASES
meas tran pcb_rise trig v(clk) val=$&half rise=1 targ v(pcb) val=$&half rise=1
meas tran pcb_fall trig v(clk) val=$&half fall=1 targ v(pcb) val=$&half fall=1
meas tran ck_rise trig v(clk) val=$&half rise=1 targ v(ck) val=$&half rise=1
meas tran wph_rise trig v(clk) val=$&half rise=1 targ v(wph) val=$&half rise=1
meas tran wph_fall trig v(clk) val=$&half fall=1 targ v(wph) val=$&half fall=1
meas tran wstart_delay trig v(wph) val=$&half rise=1 targ v(wstart) val=$&half rise=1
meas tran wstart_fall trig v(clk) val=$&half fall=1 targ v(wstart) val=$&half fall=1
meas tran rph_rise trig v(clk) val=$&half rise=2 targ v(rph) val=$&half rise=1
meas tran rph_fall trig v(clk) val=$&half fall=2 targ v(rph) val=$&half fall=1

* READ PHASE STAYS LOW IN A WRITE
meas tran rph_peak_write max v(rph) from=5n to=10n
meas tran rph_peak_both max v(rph) from=25n to=30n

* HAZARD: RPH LOW BEFORE THE LATCHED ADDRESS MOVES
* a0 fell at 15.5 ns, so la0 leaves its high level as soon as the latch opens.
meas tran rph_low when v(rph)=$&tenth fall=1
meas tran la0_moves when v(la0)=$&ninetenths fall=1

* SETUP AND HOLD
* Both values were set 1 ns after clk fell and must stand until clk falls
* again, through the change 0.5 ns after the rising edge.
meas tran la0_held find v(la0) at=19.9n
meas tran ld0_held find v(ld0) at=19.9n

let clk_to_pcb_rise_ps = pcb_rise * 1e12
let clk_to_pcb_fall_ps = pcb_fall * 1e12
let clk_to_ck_ps = ck_rise * 1e12
let clk_to_wph_rise_ps = wph_rise * 1e12
let clk_to_wph_fall_ps = wph_fall * 1e12
let wph_to_wstart_ps = wstart_delay * 1e12
let clk_to_wstart_fall_ps = wstart_fall * 1e12
let clk_to_rph_rise_ps = rph_rise * 1e12
let clk_to_rph_fall_ps = rph_fall * 1e12
let rph_peak_in_write_mv = max(rph_peak_write, rph_peak_both) * 1e3
let rph_low_to_la0_ps = (la0_moves - rph_low) * 1e12
let latch_check = (la0_held gt half) * (ld0_held lt half)
print clk_to_pcb_rise_ps clk_to_pcb_fall_ps clk_to_ck_ps
print clk_to_wph_rise_ps clk_to_wph_fall_ps wph_to_wstart_ps clk_to_wstart_fall_ps
print clk_to_rph_rise_ps clk_to_rph_fall_ps rph_peak_in_write_mv rph_low_to_la0_ps
print la0_held ld0_held latch_check
.endc
.end
