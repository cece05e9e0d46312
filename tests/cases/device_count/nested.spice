.subckt outer a b vdd vss
.subckt inner a b vdd vss
xn b a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends inner
xi1 a m vdd vss inner
xi2 m b vdd vss
+ inner
xk b a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends outer
.subckt top a b vdd vss
xo1 a m vdd vss outer
xo2 m b
+ vdd
+ vss outer
xr a b rhigh w=0.5u l=1u
.ends top
