* sg13_lv FO4 delay of an inverter, a NAND2 and a NOR2

* GATES
* Wp = 2 Wn from the gm/ID sweep, where the PMOS gives half the NMOS current
* per um at VGS = VDS = VDD/2 and L = 0.13 um.
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends inv

* Series devices doubled, so each gate matches the inverter drive.
.subckt nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends nand2

.subckt nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa y a mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb mid b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends nor2

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 50p 50p 950p 2n)

* INVERTER CHAIN
* Stage 2 is measured. Every stage drives four copies of the next, and only
* the first copy drives on. vsense reads the charge into the four loads as
* stage 2 rises, which gives the input capacitance of one inverter.
xi1 in i1 vdd 0 inv
xi2 i1 i2 vdd 0 inv
xi2b i1 i2b vdd 0 inv
xi2c i1 i2c vdd 0 inv
xi2d i1 i2d vdd 0 inv
vsense i2 i2load 0
xi3 i2load i3 vdd 0 inv
xi3b i2load i3b vdd 0 inv
xi3c i2load i3c vdd 0 inv
xi3d i2load i3d vdd 0 inv
xi4 i3 i4 vdd 0 inv
xi4b i3 i4b vdd 0 inv
xi4c i3 i4c vdd 0 inv
xi4d i3 i4d vdd 0 inv

* NAND2 CHAIN
* The switching input is a (next to the output), b is held high.
xa1 in vdd a1 vdd 0 nand2
xa2 a1 vdd a2 vdd 0 nand2
xa2b a1 vdd a2b vdd 0 nand2
xa2c a1 vdd a2c vdd 0 nand2
xa2d a1 vdd a2d vdd 0 nand2
xa3 a2 vdd a3 vdd 0 nand2
xa3b a2 vdd a3b vdd 0 nand2
xa3c a2 vdd a3c vdd 0 nand2
xa3d a2 vdd a3d vdd 0 nand2
xa4 a3 vdd a4 vdd 0 nand2
xa4b a3 vdd a4b vdd 0 nand2
xa4c a3 vdd a4c vdd 0 nand2
xa4d a3 vdd a4d vdd 0 nand2

* NOR2 CHAIN
* The switching input is a (next to the output), b is held low.
xo1 in 0 o1 vdd 0 nor2
xo2 o1 0 o2 vdd 0 nor2
xo2b o1 0 o2b vdd 0 nor2
xo2c o1 0 o2c vdd 0 nor2
xo2d o1 0 o2d vdd 0 nor2
xo3 o2 0 o3 vdd 0 nor2
xo3b o2 0 o3b vdd 0 nor2
xo3c o2 0 o3c vdd 0 nor2
xo3d o2 0 o3d vdd 0 nor2
xo4 o3 0 o4 vdd 0 nor2
xo4b o3 0 o4b vdd 0 nor2
xo4c o3 0 o4c vdd 0 nor2
xo4d o3 0 o4d vdd 0 nor2

.csparam half={vdd/2}

.tran 1p 2.2n

.control
save i1 i2 a1 a2 o1 o2 vsense#branch
run
meas tran inv_rise trig v(i1) val=$&half fall=1 targ v(i2) val=$&half rise=1
meas tran inv_fall trig v(i1) val=$&half rise=1 targ v(i2) val=$&half fall=1
meas tran nand2_rise trig v(a1) val=$&half fall=1 targ v(a2) val=$&half rise=1
meas tran nand2_fall trig v(a1) val=$&half rise=1 targ v(a2) val=$&half fall=1
meas tran nor2_rise trig v(o1) val=$&half fall=1 targ v(o2) val=$&half rise=1
meas tran nor2_fall trig v(o1) val=$&half rise=1 targ v(o2) val=$&half fall=1
meas tran load_charge integ vsense#branch from=0.15n to=1n
let fo4_inv_ps = 1e12 * (inv_rise + inv_fall) / 2
let fo4_nand2_ps = 1e12 * (nand2_rise + nand2_fall) / 2
let fo4_nor2_ps = 1e12 * (nor2_rise + nor2_fall) / 2
let cin_inv_ff = 1e15 * load_charge / (2 * half) / 4
print fo4_inv_ps fo4_nand2_ps fo4_nor2_ps cin_inv_ff
.endc
.end
