.subckt write_driver cwe d wbl wblb vdd vss

* DATA COMPLEMENT
* Settles in the low phase, so the pull-up is long and narrow: 0.2 nA at ff
* against 2.6 nA, with d high in every column of a word of ones.
xpd db d vdd vdd sg13_lv_pmos w=0.30u l=0.25u
xnd db d vss vss sg13_lv_nmos w=0.30u l=0.13u

* TRI-STATE PULL-DOWN PAIR
* D = 1 pulls WBLB low, D = 0 pulls WBL. Two 1.0 um devices in series take
* 25 fF below 0.1 V in about 150 ps at ss. Off while cwe is low, so the lines
* of an unselected column float at the precharge level.
xnw wbl db mw vss sg13_lv_nmos w=1.00u l=0.13u
xnwe mw cwe vss vss sg13_lv_nmos w=1.00u l=0.13u
xnb wblb d mb vss sg13_lv_nmos w=1.00u l=0.13u
xnbe mb cwe vss vss sg13_lv_nmos w=1.00u l=0.13u
.ends write_driver
