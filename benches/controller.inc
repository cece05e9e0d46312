* START-UP LOGIC IN ICARUS
* fossa_cosim runs fossa_ctrl and its user pattern. The deck that includes this
* file defines the d_cosim model fossa_logic with the path of the compiled vvp.
* d_cosim maps the first net of each vector to its most significant bit.
.subckt fossa_controller clk rst_n q0 q1 q2 q3
+ a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4
+ ready fail code0 code1 code2 code3 code4 vdrv

* INPUT BRIDGES
* Q is read behind a kit buffer, the load a register input would give it
xqload0 qb0 q0 vdrv 0 sg13g2_buf_1
xqload1 qb1 q1 vdrv 0 sg13g2_buf_1
xqload2 qb2 q2 vdrv 0 sg13g2_buf_1
xqload3 qb3 q3 vdrv 0 sg13g2_buf_1
* One threshold at half the supply: between two thresholds the bridge gives an
* unknown, and Icarus counts 0 to x and x to 1 as two clock edges.
asense [qb3 qb2 qb1 qb0 rst_n clk] [dq3 dq2 dq1 dq0 drst dclk] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p

* CONTROLLER
alogic [dq3 dq2 dq1 dq0 drst dclk]
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dfail dready dpw4 dpw3 dpw2 dpw1 dpw0 dre dwe dd3 dd2 dd1 dd0 da5 da4 da3 da2 da1 da0]
+ fossa_logic

* OUTPUT BRIDGES
aforce [dpw4 dpw3 dpw2 dpw1 dpw0 dre dwe dd3 dd2 dd1 dd0 da5 da4 da3 da2 da1 da0]
+ [pws4 pws3 pws2 pws1 pws0 res wes ds3 ds2 ds1 ds0 as5 as4 as3 as2 as1 as0] to_pins
astatus [dcode4 dcode3 dcode2 dcode1 dcode0 dfail dready]
+ [code4 code3 code2 code1 code0 fail ready] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* PIN DRIVERS
* each macro input sees 1 kohm into a kit buffer, as a register output would drive it
xa0 as0 a0 vdrv bench_drive
xa1 as1 a1 vdrv bench_drive
xa2 as2 a2 vdrv bench_drive
xa3 as3 a3 vdrv bench_drive
xa4 as4 a4 vdrv bench_drive
xa5 as5 a5 vdrv bench_drive
xd0 ds0 d0 vdrv bench_drive
xd1 ds1 d1 vdrv bench_drive
xd2 ds2 d2 vdrv bench_drive
xd3 ds3 d3 vdrv bench_drive
xwe wes we vdrv bench_drive
xre res re vdrv bench_drive
xpw0 pws0 pw0 vdrv bench_drive
xpw1 pws1 pw1 vdrv bench_drive
xpw2 pws2 pw2 vdrv bench_drive
xpw3 pws3 pw3 vdrv bench_drive
xpw4 pws4 pw4 vdrv bench_drive
.ends fossa_controller
