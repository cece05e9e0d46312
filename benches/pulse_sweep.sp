pulse width against code, every code 0 to 31
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=31
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)}

vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* clk rises at 1 ns, start follows 150 ps later, both through 1 kohm and a buffer
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_s clk_r 1k
xbclk clk clk_r vdd vss sg13g2_buf_4
vstart start_s 0 pulse(0 {vdd} 1.15n 50p 50p 4.85n 10n)
rstart start_s start_r 1k
xbstart start start_r vdd vss sg13g2_buf_1
vpw0 pw0_s 0 {bit0*vdd}
vpw1 pw1_s 0 {bit1*vdd}
vpw2 pw2_s 0 {bit2*vdd}
vpw3 pw3_s 0 {bit3*vdd}
vpw4 pw4_s 0 {bit4*vdd}
rpw0 pw0_s pw0_r 1k
rpw1 pw1_s pw1_r 1k
rpw2 pw2_s pw2_r 1k
rpw3 pw3_s pw3_r 1k
rpw4 pw4_s pw4_r 1k
xbpw0 pw0 pw0_r vdd vss sg13g2_buf_1
xbpw1 pw1 pw1_r vdd vss sg13g2_buf_1
xbpw2 pw2 pw2_r vdd vss sg13g2_buf_1
xbpw3 pw3 pw3_r vdd vss sg13g2_buf_1
xbpw4 pw4 pw4_r vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xpg start clk pw0 pw1 pw2 pw3 pw4 pulse vdd vss pulse_gen

* PULSE LOAD
* the booster and all 16 word-line drivers, row 0 selected
xbst pulse clk vwwl vdd vss booster
cwell vwwl vss 48f
crail vwwl vss 10f
xd0 vdd pulse vwwl wwl0 vdd vss wwl_driver
cwwl0 wwl0 vss 25f
xd1 vss pulse vwwl wwl1 vdd vss wwl_driver
xd2 vss pulse vwwl wwl2 vdd vss wwl_driver
xd3 vss pulse vwwl wwl3 vdd vss wwl_driver
xd4 vss pulse vwwl wwl4 vdd vss wwl_driver
xd5 vss pulse vwwl wwl5 vdd vss wwl_driver
xd6 vss pulse vwwl wwl6 vdd vss wwl_driver
xd7 vss pulse vwwl wwl7 vdd vss wwl_driver
xd8 vss pulse vwwl wwl8 vdd vss wwl_driver
xd9 vss pulse vwwl wwl9 vdd vss wwl_driver
xd10 vss pulse vwwl wwl10 vdd vss wwl_driver
xd11 vss pulse vwwl wwl11 vdd vss wwl_driver
xd12 vss pulse vwwl wwl12 vdd vss wwl_driver
xd13 vss pulse vwwl wwl13 vdd vss wwl_driver
xd14 vss pulse vwwl wwl14 vdd vss wwl_driver
xd15 vss pulse vwwl wwl15 vdd vss wwl_driver

.control
save v(pulse) v(vdd) i(vdd)
let code = 0
let last = 0
let step_min = 1
let step_max = 0
let energy_16 = 0
while code < 32
  alterparam code = $&code
  reset
  tran 2p 5.5n
  let half = v(vdd)[0]/2
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(pulse)=$&half rise=1
  meas tran t_fall when v(pulse)=$&half fall=1
  if t_rise < 0 or t_fall < t_rise
    echo error: pulse edge not found at code $&code
    quit 1
  end
  let width = (t_fall - t_rise)*1e9
  echo twl_$&code\_ns = $&width
  if code > 0
    let step = width - last
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let last = width
  let code = code + 1
end
let sm = step_min*1000
let sx = step_max*1000
echo step_min_ps = $&sm
echo step_max_ps = $&sx
.endc
.end
