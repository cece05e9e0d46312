.subckt rwl_driver rs rph rwl vdd vss

* NAND2 OF ROW SELECT AND READ PHASE
xpa n rs vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpb n rph vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xna n rs m vss sg13_lv_nmos w=0.60u l=0.13u
xnb m rph vss vss sg13_lv_nmos w=0.60u l=0.13u

* LINE DRIVER
* 16 read-access gates (about 6 fF) plus 45 um of wire (9 fF): 2.4/1.2 um
* gives a 10-90 % rise near 40 ps at tt into the far cell
xpo rwl n vdd vdd sg13_lv_pmos w=2.40u l=0.13u
xno rwl n vss vss sg13_lv_nmos w=1.20u l=0.13u
.ends rwl_driver
