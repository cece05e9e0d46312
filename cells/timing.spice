.subckt timing clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4
+ la0 la1 la2 la3 la4 la5 ld0 ld1 ld2 ld3 lpw0 lpw1 lpw2 lpw3 lpw4 ck pcb wph rph wstart vdd vss

* Sizes follow FO4 fanout on doc/sizing_fo4.csv: a unit inverter (N 0.5 um,
* P 1 um) loads its driver with 3.0 fF at tt, about 2 fF per um of gate. Wp = 2 Wn
* because the PMOS carries half the NMOS current per um (doc/sizing_gmid.csv).

* CLOCK ENTRY
xc0n clkb clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; FO4: clkb carries about 73 fF, Cin 18 fF
xc0p clkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; Wp = 2 Wn
xclkn clkt clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; FO2.7: clkt carries about 32 fF, Cin 12 fF
xclkp clkt clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; Wp = 2 Wn

* LATCH OPEN
* open = NOR(clk, clkt) falls one stage after clk rises but rises only after
* clkt has fallen. The latches therefore open two to three stages after clk
* falls, later than wph, rph and wstart, which fall one stage after clk on clkb.
xopn1 open clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; FO4 on about 34 fF, fast close for hold
xopn2 open clkt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the clk input
xopp1 open_s clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series at a third of a matched pull-up, so open rises late
xopp2 open clkt open_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as above
xobn openb open vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; FO3.5: openb carries about 32 fF, Cin 9 fF
xobp openb open vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; Wp = 2 Wn

* CK BUFFER
xck1n ck1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit inverter, light load on clkb
xck1p ck1 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xck2n ck2 ck1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; FO4 from the unit inverter
xck2p ck2 ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; Wp = 2 Wn
xck3n ck ck2 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ; FO3.5 from stage 2, FO2.4 into 100 fF
xck3p ck ck2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 ; Wp = 2 Wn

* PRECHARGE GATE
* 48 precharge PMOS of 0.5 to 1 um and 60 um of wire make about 60 fF.
xpc1n pc1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit inverter, light load on clkb
xpc1p pc1 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xpc2n pc2 pc1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; FO3 from the unit inverter
xpc2p pc2 pc1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; Wp = 2 Wn
xpc3n pcb pc2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; FO2.7 from stage 2, FO2.5 into 60 fF
xpc3p pcb pc2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; Wp = 2 Wn

* INPUT LATCHES
* Open while clk is low. The keepers switch on clkb and clkt, outside the
* pass gate's open window.

* a0
xla0tn a0 open a0_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xla0tp a0 openb a0_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xla0in a0_mb a0_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xla0ip a0_mb a0_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xla0kn1 a0_kn a0_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla0kn2 a0_m clkt a0_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla0kp1 a0_kp a0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla0kp2 a0_m clkb a0_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla0qn la0 a0_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xla0qp la0 a0_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* a1
xla1tn a1 open a1_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xla1tp a1 openb a1_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xla1in a1_mb a1_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xla1ip a1_mb a1_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xla1kn1 a1_kn a1_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla1kn2 a1_m clkt a1_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla1kp1 a1_kp a1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla1kp2 a1_m clkb a1_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla1qn la1 a1_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xla1qp la1 a1_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* a2
xla2tn a2 open a2_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xla2tp a2 openb a2_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xla2in a2_mb a2_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xla2ip a2_mb a2_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xla2kn1 a2_kn a2_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla2kn2 a2_m clkt a2_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla2kp1 a2_kp a2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla2kp2 a2_m clkb a2_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla2qn la2 a2_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xla2qp la2 a2_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* a3
xla3tn a3 open a3_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xla3tp a3 openb a3_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xla3in a3_mb a3_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xla3ip a3_mb a3_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xla3kn1 a3_kn a3_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla3kn2 a3_m clkt a3_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla3kp1 a3_kp a3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla3kp2 a3_m clkb a3_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla3qn la3 a3_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xla3qp la3 a3_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* a4
xla4tn a4 open a4_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xla4tp a4 openb a4_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xla4in a4_mb a4_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xla4ip a4_mb a4_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xla4kn1 a4_kn a4_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla4kn2 a4_m clkt a4_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla4kp1 a4_kp a4_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla4kp2 a4_m clkb a4_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla4qn la4 a4_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xla4qp la4 a4_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* a5
xla5tn a5 open a5_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xla5tp a5 openb a5_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xla5in a5_mb a5_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xla5ip a5_mb a5_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xla5kn1 a5_kn a5_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla5kn2 a5_m clkt a5_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla5kp1 a5_kp a5_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xla5kp2 a5_m clkb a5_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xla5qn la5 a5_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xla5qp la5 a5_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* d0
xld0tn d0 open d0_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xld0tp d0 openb d0_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xld0in d0_mb d0_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xld0ip d0_mb d0_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xld0kn1 d0_kn d0_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld0kn2 d0_m clkt d0_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld0kp1 d0_kp d0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld0kp2 d0_m clkb d0_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld0qn ld0 d0_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xld0qp ld0 d0_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* d1
xld1tn d1 open d1_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xld1tp d1 openb d1_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xld1in d1_mb d1_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xld1ip d1_mb d1_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xld1kn1 d1_kn d1_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld1kn2 d1_m clkt d1_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld1kp1 d1_kp d1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld1kp2 d1_m clkb d1_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld1qn ld1 d1_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xld1qp ld1 d1_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* d2
xld2tn d2 open d2_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xld2tp d2 openb d2_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xld2in d2_mb d2_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xld2ip d2_mb d2_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xld2kn1 d2_kn d2_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld2kn2 d2_m clkt d2_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld2kp1 d2_kp d2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld2kp2 d2_m clkb d2_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld2qn ld2 d2_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xld2qp ld2 d2_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* d3
xld3tn d3 open d3_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xld3tp d3 openb d3_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xld3in d3_mb d3_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xld3ip d3_mb d3_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xld3kn1 d3_kn d3_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld3kn2 d3_m clkt d3_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld3kp1 d3_kp d3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xld3kp2 d3_m clkb d3_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xld3qn ld3 d3_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xld3qp ld3 d3_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* pw0
xlpw0tn pw0 open pw0_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlpw0tp pw0 openb pw0_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlpw0in pw0_mb pw0_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xlpw0ip pw0_mb pw0_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xlpw0kn1 pw0_kn pw0_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw0kn2 pw0_m clkt pw0_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw0kp1 pw0_kp pw0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw0kp2 pw0_m clkb pw0_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw0qn lpw0 pw0_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xlpw0qp lpw0 pw0_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* pw1
xlpw1tn pw1 open pw1_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlpw1tp pw1 openb pw1_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlpw1in pw1_mb pw1_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xlpw1ip pw1_mb pw1_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xlpw1kn1 pw1_kn pw1_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw1kn2 pw1_m clkt pw1_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw1kp1 pw1_kp pw1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw1kp2 pw1_m clkb pw1_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw1qn lpw1 pw1_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xlpw1qp lpw1 pw1_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* pw2
xlpw2tn pw2 open pw2_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlpw2tp pw2 openb pw2_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlpw2in pw2_mb pw2_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xlpw2ip pw2_mb pw2_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xlpw2kn1 pw2_kn pw2_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw2kn2 pw2_m clkt pw2_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw2kp1 pw2_kp pw2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw2kp2 pw2_m clkb pw2_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw2qn lpw2 pw2_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xlpw2qp lpw2 pw2_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* pw3
xlpw3tn pw3 open pw3_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlpw3tp pw3 openb pw3_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlpw3in pw3_mb pw3_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xlpw3ip pw3_mb pw3_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xlpw3kn1 pw3_kn pw3_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw3kn2 pw3_m clkt pw3_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw3kp1 pw3_kp pw3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw3kp2 pw3_m clkb pw3_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw3qn lpw3 pw3_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xlpw3qp lpw3 pw3_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* pw4
xlpw4tn pw4 open pw4_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlpw4tp pw4 openb pw4_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlpw4in pw4_mb pw4_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xlpw4ip pw4_mb pw4_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xlpw4kn1 pw4_kn pw4_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw4kn2 pw4_m clkt pw4_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw4kp1 pw4_kp pw4_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlpw4kp2 pw4_m clkb pw4_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlpw4qn lpw4 pw4_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.5 on 2 to 4 gate loads and wire, about 15 fF
xlpw4qp lpw4 pw4_mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn

* we
xlwetn we open we_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlwetp we openb we_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlwein we_mb we_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO2.2: we_mb drives the wph and read-select gates, about 13 fF
xlweip we_mb we_m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn
xlwekn1 we_kn we_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlwekn2 we_m clkt we_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlwekp1 we_kp we_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlwekp2 we_m clkb we_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open

* re
xlretn re open re_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pass gate, settles in a fraction of the 5 ns half cycle
xlretp re openb re_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass gate, passes the high level
xlrein re_mb re_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.6: output inverter and keeper
xlreip re_mb re_m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn
xlrekn1 re_kn re_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlrekn2 re_m clkt re_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlrekp1 re_kp re_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, holds the node only
xlrekp2 re_m clkb re_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper, off while open
xlreqn re_q re_mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit inverter, one NAND2 input
xlreqp re_q re_mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; Wp = 2 Wn

* WRITE PHASE
* wph = clk and latched we. Its clock input is clkb, never a later copy, so
* wph is low before any latch output can change.
xwpn1 wph clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO3.3 on about 20 fF: predecoder enable and the replica
xwpn2 wph we_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the clock input
xwpp1 wph_s clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; two in series at 4 x Wn
xwpp2 wph we_mb wph_s vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; two in series

* READ PHASE
* rph = clk and latched re and not latched we. The NOR on clkb drives the 40 fF
* itself, so rph falls before the latched address can move.
xrsn1 read_selb re_q read_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; settles in the low phase, not timed
xrsn2 read_s we_mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as above
xrsp1 read_selb re_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as above
xrsp2 read_selb we_mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as above
xrpn1 rph clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; 3 x unit NOR2, FO4.4 into 40 fF in one stage
xrpn2 rph read_selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the clock input
xrpp1 rph_s clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; two in series at 4 x Wn
xrpp2 rph read_selb rph_s vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; two in series

* WRITE START
* A replica of the address path (predecoder NAND3 and inverter, row decoder
* NOR2) delays the rising edge of wph. The last NOR2 stands for the word-line
* driver NAND2 and takes clkb, so wstart falls with clk like wph.
xr1n1 rep1 wph rep1_a vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; NAND3, three in series at 3 x unit
xr1n2 rep1_a vdd rep1_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; NAND3 series, input tied high
xr1n3 rep1_b vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; NAND3 series, input tied high
xr1p1 rep1 wph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; NAND3 pull-up, unit
xr1p2 rep1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; NAND3 pull-up, tied off, for its drain load
xr1p3 rep1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; NAND3 pull-up, tied off, for its drain load
xr2n rep2 rep1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; predecoder inverter, FO5 on four NOR2 inputs and the line, about 30 fF
xr2p rep2 rep1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; Wp = 2 Wn
xr3n1 rep3 rep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; row decoder NOR2, unit
xr3n2 rep3 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NOR2, input tied low, for its drain load
xr3p1 rep3_s vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; NOR2 series, input tied low
xr3p2 rep3 rep2 rep3_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; NOR2 series, unit
xr4n1 vss rep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate load of a second row decoder NOR2
xr4p1 vdd rep2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gate load of a second row decoder NOR2
xr4n2 vss rep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate load of a third row decoder NOR2
xr4p2 vdd rep2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gate load of a third row decoder NOR2
xr4n3 vss rep2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate load of a fourth row decoder NOR2
xr4p3 vdd rep2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gate load of a fourth row decoder NOR2
xr4w rep2 vss cap_cmim w=2.6u l=2.6u ; about 10 fF, the predecoded line along 16 rows
xr5n vss rep3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gate load of the RWL driver NAND2 on the same row line
xr5p vdd rep3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; gate load of the RWL driver NAND2
xwsn1 wstart clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NOR2, one gate load
xwsn2 wstart rep3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NOR2
xwsp1 wstart_s clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series, unit NOR2
xwsp2 wstart rep3 wstart_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series, unit NOR2
.ends timing
