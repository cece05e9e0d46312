.subckt bitcell8t wwl wbl wblb rwl rbl vdd vss

* WRITE CORE
* Pull-ups at L = 0.30 um: a weak PMOS eases the write, and sg13_lv PMOS off
* current falls with L (0.24 nA at ff and 85 C, 0.43 nA at 0.20 um, 0.71 nA at 0.13).
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xpur qb q vdd vdd sg13_lv_pmos w=0.15u l=0.30u
* Pull-downs at 0.25 um, 1.67x the access width, so a half-selected cell holds its
* 0 against the boosted word line. 0.45 um leaked 0.77 nA at ff and 85 C, 0.25 um
* leaks 0.46 nA.
xpdl q qb vss vss sg13_lv_nmos w=0.25u l=0.13u
xpdr qb q vss vss sg13_lv_nmos w=0.25u l=0.13u
* Access at minimum W and L. It halves the drive into the node, so the write is
* slower and a half-selected cell drains its 0-side line about half as fast. Not
* longer: sg13_lv NMOS off current rises with L (5.5 nA at L = 0.5 um against
* 0.53 nA at 0.13 um, W = 0.15 um, ff and 85 C).
xpgl wbl wwl q vss sg13_lv_nmos w=0.15u l=0.13u
xpgr wblb wwl qb vss sg13_lv_nmos w=0.15u l=0.13u

* READ STACK
* Gate on QB, so a stored 0 discharges RBL. 0.20 um is where a minimum-length
* NMOS leaks least (0.43 nA at ff and 85 C, 0.53 nA at 0.15 and at 0.30 um), and
* it still reads well inside 4 ns at ss.
xrd rmid qb vss vss sg13_lv_nmos w=0.20u l=0.13u
xra rbl rwl rmid vss sg13_lv_nmos w=0.20u l=0.13u
.ends bitcell8t
