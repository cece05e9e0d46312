* array_cut written as Magic extracts it, cut down by hand to the critical cell,
* one other cell and a load cell: flat, renumbered, drains and sources in either
* order, nets named as in the schematic. Sizes differ device by device.
.subckt array_cut wwl14 wwl15 rwl15 wbl14 wbl15 wblb14 wblb15 rbl15 vdd vss
X0 wbl14 wwl14 vss vss sg13_lv_nmos ad=71f pd=0.95u as=76f ps=0.91u w=0.15u l=0.13u pre_layout=0
X1 vdd xc15_15_qb xc15_15_q vdd sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=0.2u pre_layout=0
X2 xc15_15_qb xc15_15_q vdd vdd sg13_lv_pmos ad=0.1p pd=1.34u as=58f ps=0.78u w=0.16u l=0.22u pre_layout=0
X3 vss xc15_15_qb xc15_15_q vss sg13_lv_nmos ad=0.12p pd=1.51u as=76f ps=0.91u w=0.45u l=0.13u pre_layout=0
X4 xc15_15_qb xc15_15_q vss vss sg13_lv_nmos ad=76f pd=0.91u as=88f ps=0.95u w=4.4e-7 l=1.4e-7 pre_layout=0
X5 xc15_15_q wwl15 wbl15 vss sg13_lv_nmos ad=76f pd=0.91u as=71f ps=0.95u w=0.30u l=0.13u pre_layout=0
X6 wblb15 wwl15 xc15_15_qb vss sg13_lv_nmos ad=0.11p pd=1.51u as=76f ps=0.91u w=0.32u l=0.15u pre_layout=0
X7 vss xc15_15_qb xc15_15_rmid vss sg13_lv_nmos ad=0.12p pd=1.51u as=61f ps=0.81u w=0.30u l=0.13u pre_layout=0
X8 xc15_15_rmid rwl15 rbl15 vss sg13_lv_nmos ad=61f pd=0.81u as=80f ps=0.95u w=0.30u l=0.13u pre_layout=0
X9 xc15_14_q wwl15 wbl14 vss sg13_lv_nmos ad=76f pd=0.91u as=71f ps=0.95u w=0.15u l=0.13u pre_layout=0
C0 wwl15 rwl15 13f
C1 xc15_15_q vss 0.4f
C2 wblb14 wblb15 0.8f
.ends
