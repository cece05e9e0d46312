.subckt rwl_driver rs rph rwl vdd vss

* NAND2 OF ROW SELECT AND READ PHASE
xpa n rs vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpb n rph vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xna n rs m vss sg13_lv_nmos w=0.60u l=0.13u
xnb m rph vss vss sg13_lv_nmos w=0.60u l=0.13u

* LINE DRIVER
* 16 read-access gates (about 6 fF) plus 45 um of wire (9 fF). The pull-up is off
* in every idle row, so it is long: 1.5/0.25 um leaks about 1 nA at ff and 85 C
* against 10 nA for 2.4/0.13 um, and the rise into the far cell grows from about
* 40 ps to about 110 ps at tt, which the read access can spend.
xpo rwl n vdd vdd sg13_lv_pmos w=1.50u l=0.25u
xno rwl n vss vss sg13_lv_nmos w=1.20u l=0.13u
.ends rwl_driver
