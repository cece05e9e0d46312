.subckt bitcell8t wwl wbl wblb rwl rbl vdd vss

* WRITE CORE
* Pull-ups at L = 0.20 um: a weak PMOS eases the write, and at ff and 85 C its
* off current is less than half that of L = 0.13 um (ioff sweep, doc/sizing notes).
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpur qb q vdd vdd sg13_lv_pmos w=0.15u l=0.20u
* Pull-downs 1.5x the access width: a half-selected cell sees its 0-side line at
* VDD under a boosted word line, so the pull-down has to win that bump.
xpdl q qb vss vss sg13_lv_nmos w=0.45u l=0.13u
xpdr qb q vss vss sg13_lv_nmos w=0.45u l=0.13u
* Access at minimum L for write strength; NMOS off current rises with L here
xpgl wbl wwl q vss sg13_lv_nmos w=0.30u l=0.13u
xpgr wblb wwl qb vss sg13_lv_nmos w=0.30u l=0.13u

* READ STACK
* Gate on QB, so a stored 0 discharges RBL. 0.3 um gives about 40 uA at tt,
* enough to pull 25 fF of RBL past the sense trip in about 0.3 ns.
xrd rmid qb vss vss sg13_lv_nmos w=0.30u l=0.13u
xra rbl rwl rmid vss sg13_lv_nmos w=0.30u l=0.13u
.ends bitcell8t
