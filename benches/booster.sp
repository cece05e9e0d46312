test deck
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)
xb1 b a vdd 0 sg13g2_buf_1
xb2 c b vdd 0 sg13g2_buf_1
xb3 d c vdd 0 sg13g2_buf_1
xb4 e d vdd 0 sg13g2_buf_1
.tran 1p 3n
.meas tran tpd trig v(b) val={vdd/2} rise=1 targ v(d) val={vdd/2} rise=1
.end
