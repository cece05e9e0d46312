.subckt bitcell8t wwl wbl wblb rwl rbl vdd vss
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpur qb q vdd vdd sg13_lv_pmos w=0.16u l=0.22u
xpdl q qb vss vss sg13_lv_nmos w=0.45u l=0.13u
xpdr qb q vss vss sg13_lv_nmos w=4.4e-7 l=1.4e-7
xpgl wbl wwl q vss sg13_lv_nmos w=0.30u l=0.13u
xpgr wblb wwl qb vss sg13_lv_nmos w=0.32u l=0.15u
xrd rmid qb vss vss sg13_lv_nmos w=0.30u l=0.13u
xra rbl rwl rmid vss sg13_lv_nmos w=0.30u l=0.13u
.ends bitcell8t
