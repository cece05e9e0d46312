.subckt predecoder a0 a1 yn0 yn1 yn2 yn3 vdd vss

* The row address settles while CLK is low, a phase of at least 4 ns, so every
* pull-up here is long and narrow for leakage.

* ADDRESS COMPLEMENTS
* Each literal drives two NAND2 gates, about 3 fF
xpa0 a0b a0 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xna0 a0b a0 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpa1 a1b a1 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xna1 a1b a1 vss vss sg13_lv_nmos w=0.30u l=0.13u

* ACTIVE-LOW OUTPUTS
* NAND2, NMOS stack at 2x unit. yn drives four NOR2 inputs of the row decoder
* (about 5 fF with wire) and rises in about 0.3 ns at ss.
xp00 yn0 a0b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp01 yn0 a1b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xn00 yn0 a0b s0 vss sg13_lv_nmos w=0.60u l=0.13u
xn01 s0 a1b vss vss sg13_lv_nmos w=0.60u l=0.13u

xp10 yn1 a0 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp11 yn1 a1b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xn10 yn1 a0 s1 vss sg13_lv_nmos w=0.60u l=0.13u
xn11 s1 a1b vss vss sg13_lv_nmos w=0.60u l=0.13u

xp20 yn2 a0b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp21 yn2 a1 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xn20 yn2 a0b s2 vss sg13_lv_nmos w=0.60u l=0.13u
xn21 s2 a1 vss vss sg13_lv_nmos w=0.60u l=0.13u

xp30 yn3 a0 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp31 yn3 a1 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xn30 yn3 a0 s3 vss sg13_lv_nmos w=0.60u l=0.13u
xn31 s3 a1 vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends predecoder
