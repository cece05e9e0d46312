.subckt read_sense rbl0 rbl1 rbl2 rbl3 cs0 cs1 cs2 cs3 rph q vdd vss

* SKEWED SENSE INVERTERS
* Trip point near 0.7 VDD (PMOS 4x NMOS), so a stored 0 is seen after a small
* RBL swing. Output high means the cell holds 0.
.subckt sense_inv rbl sn vdd vss
xp sn rbl vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xn sn rbl vss vss sg13_lv_nmos w=0.15u l=0.13u
* Keeper for a stopped clock, when the precharge is off. The 16 off stacks on a
* line leak about 8 nA at ff and 85 C, which leaves RBL 0.2 mV below VDD. Minimum
* width and L = 1 um give 3.2 uA at ss and -40 C against 31 uA from one read stack
* at RBL = 0.8 V, so a stored 0 still pulls RBL through the trip.
xk rbl sn vdd vdd sg13_lv_pmos w=0.15u l=1.00u
.ends sense_inv
xs0 rbl0 sn0 vdd vss sense_inv
xs1 rbl1 sn1 vdd vss sense_inv
xs2 rbl2 sn2 vdd vss sense_inv
xs3 rbl3 sn3 vdd vss sense_inv

* 4:1 MUX, NAND2 THEN NAND4
.subckt mux_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xna y a m vss sg13_lv_nmos w=0.60u l=0.13u
xnb m b vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends mux_nand2
xm0 sn0 cs0 m0 vdd vss mux_nand2
xm1 sn1 cs1 m1 vdd vss mux_nand2
xm2 sn2 cs2 m2 vdd vss mux_nand2
xm3 sn3 cs3 m3 vdd vss mux_nand2

* y is high when the selected cell holds 0
xp4a y m0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xp4b y m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xp4c y m2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xp4d y m3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xn4a y m0 n4a vss sg13_lv_nmos w=1.20u l=0.13u
xn4b n4a m1 n4b vss sg13_lv_nmos w=1.20u l=0.13u
xn4c n4b m2 n4c vss sg13_lv_nmos w=1.20u l=0.13u
xn4d n4c m3 vss vss sg13_lv_nmos w=1.20u l=0.13u

* OUTPUT LATCH, OPEN WHILE RPH IS HIGH
xpr rphb rph vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnr rphb rph vss vss sg13_lv_nmos w=0.15u l=0.13u
* clocked inverter in: n1 = !y, the stored value
xpi1 pi y vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpi2 n1 rphb pi vdd sg13_lv_pmos w=0.60u l=0.13u
xni2 n1 rph ni vss sg13_lv_nmos w=0.30u l=0.13u
xni1 ni y vss vss sg13_lv_nmos w=0.30u l=0.13u
xpo1 qb n1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xno1 qb n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
* weak clocked feedback, off while the latch is open
xpf1 pf qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpf2 n1 rph pf vdd sg13_lv_pmos w=0.15u l=0.13u
xnf2 n1 rphb nf vss sg13_lv_nmos w=0.15u l=0.13u
xnf1 nf qb vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT BUFFER
* drives a pin with up to 20 fF of next stage
xpq q qb vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xnq q qb vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends read_sense
