.subckt predecoder a0 a1 en yn0 yn1 yn2 yn3 y0 y1 y2 y3 vdd vss

* ADDRESS COMPLEMENTS
* Each literal drives two NAND3 gates, about 3 fF
xpa0 a0b a0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xna0 a0b a0 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpa1 a1b a1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xna1 a1b a1 vss vss sg13_lv_nmos w=0.30u l=0.13u

* ACTIVE-LOW OUTPUTS
* NAND3 with the NMOS stack 3x the unit width for FO4-equal pull-down. yn drives
* four NOR2 inputs of the row decoder (about 5 fF with wire).
xp00 yn0 a0b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp01 yn0 a1b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp02 yn0 en vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xn00 yn0 a0b s00 vss sg13_lv_nmos w=0.90u l=0.13u
xn01 s00 a1b s01 vss sg13_lv_nmos w=0.90u l=0.13u
xn02 s01 en vss vss sg13_lv_nmos w=0.90u l=0.13u

xp10 yn1 a0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp11 yn1 a1b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp12 yn1 en vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xn10 yn1 a0 s10 vss sg13_lv_nmos w=0.90u l=0.13u
xn11 s10 a1b s11 vss sg13_lv_nmos w=0.90u l=0.13u
xn12 s11 en vss vss sg13_lv_nmos w=0.90u l=0.13u

xp20 yn2 a0b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp21 yn2 a1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp22 yn2 en vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xn20 yn2 a0b s20 vss sg13_lv_nmos w=0.90u l=0.13u
xn21 s20 a1 s21 vss sg13_lv_nmos w=0.90u l=0.13u
xn22 s21 en vss vss sg13_lv_nmos w=0.90u l=0.13u

xp30 yn3 a0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp31 yn3 a1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xp32 yn3 en vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xn30 yn3 a0 s30 vss sg13_lv_nmos w=0.90u l=0.13u
xn31 s30 a1 s31 vss sg13_lv_nmos w=0.90u l=0.13u
xn32 s31 en vss vss sg13_lv_nmos w=0.90u l=0.13u

* ACTIVE-HIGH OUTPUTS
* y drives four write drivers (8 um of NMOS gate) or four mux NAND2 inputs,
* plus 45 um of wire, about 15 fF: a 3x inverter keeps the edge near FO4
xpy0 y0 yn0 vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xny0 y0 yn0 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpy1 y1 yn1 vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xny1 y1 yn1 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpy2 y2 yn2 vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xny2 y2 yn2 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpy3 y3 yn3 vdd vdd sg13_lv_pmos w=1.80u l=0.13u
xny3 y3 yn3 vss vss sg13_lv_nmos w=0.90u l=0.13u
.ends predecoder
