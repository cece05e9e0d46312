* fossa function: supply ramp, start-up search and the 64-bit pattern
.include $ROOT/benches/drive.inc
.include $ROOT/benches/controller.inc
.include $ROOT/cells/fossa_macro.spice

* SUPPLIES
* the macro supply ramps through 0.5 ohm; drivers and loads have their own
vsupply vsup 0 pwl(0 0 5n {vdd})
rsupply vsup vdd 0.5
cdecouple vdd 0 20p
vdrive vdrv 0 pwl(0 0 5n {vdd})

* CLOCK AND RESET
* 10 ns period, 100 ps source edges; rst_n rises between the second and third falling edges
vclock clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clks clk vdrv bench_drive4
vreset rsts 0 pwl(0 0 22n 0 22.1n {vdd})
xreset rsts rst_n vdrv bench_drive

* START-UP LOGIC
.model fossa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fossa_cosim.vvp"] delay=100p
xlogic clk rst_n q0 q1 q2 q3 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4
+ ready fail code0 code1 code2 code3 code4 vdrv fossa_controller

* MACRO
xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4 q0 q1 q2 q3 vdd 0 fossa_macro
cwire0 q0 0 10f
cwire1 q1 0 10f
cwire2 q2 0 10f
cwire3 q3 0 10f

* RUN
* a pass or fail of the pattern needs no tighter tolerance, and this one halves the timepoints
.option reltol=1e-3
.csparam logic_half={vdd/2}
* search ends near 280 ns and the last row-share read is sampled before 700 ns
.save v(clk) v(ready) v(fail) v(q0) v(q1) v(q2) v(q3) v(code0) v(code1) v(code2) v(code3) v(code4)
* A 0.2 ns step limit: at 0.5 ns the run on the extracted array stopped with
* "timestep too small" in the supply ramp at sf_1p08V_m40C (CI run of 507c4f0).
.tran 0.5n 705n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
* ngspice drops trtol to 1 in a deck with an XSPICE device. At 3 all five corners
* pass in about 60 % of the CPU time, and at 7 some stopped with "timestep too
* small" (doc/failures.rst). Return to 1 if a run stops that way.
set xtrtol=3
run
wrdata function.txt v(clk) v(ready) v(q0) v(q1) v(q2) v(q3)
meas tran code_bit0 find v(code0) at=700n
meas tran code_bit1 find v(code1) at=700n
meas tran code_bit2 find v(code2) at=700n
meas tran code_bit3 find v(code3) at=700n
meas tran code_bit4 find v(code4) at=700n
meas tran fail_level find v(fail) at=700n
let half = logic_half
let code = (code_bit0 gt half) + 2 * (code_bit1 gt half) + 4 * (code_bit2 gt half) + 8 * (code_bit3 gt half) + 16 * (code_bit4 gt half)
let failed = fail_level gt half
echo "search_code = $&code"
echo "search_fail = $&failed"
.endc
.end
