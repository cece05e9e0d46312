.subckt column_decoder a0 a1 en y0 y1 y2 y3 vdd vss

* ADDRESS COMPLEMENTS
* The column address settles while CLK is low, so these pull-ups are long
xpa0 a0b a0 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xna0 a0b a0 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpa1 a1b a1 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xna1 a1b a1 vss vss sg13_lv_nmos w=0.30u l=0.13u

* ACTIVE-LOW SELECT
* NAND3 with the NMOS stack 3x the unit width for an FO4-equal pull-down, which
* the write start replica in the timing block matches. Only en moves in the
* high phase. Its pull-up ends cwe as CLK falls and is kept wider.
xp00 yn0 a0b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp01 yn0 a1b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp02 yn0 en vdd vdd sg13_lv_pmos w=0.60u l=0.18u
xn00 yn0 a0b s00 vss sg13_lv_nmos w=0.90u l=0.13u
xn01 s00 a1b s01 vss sg13_lv_nmos w=0.90u l=0.13u
xn02 s01 en vss vss sg13_lv_nmos w=0.90u l=0.13u

xp10 yn1 a0 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp11 yn1 a1b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp12 yn1 en vdd vdd sg13_lv_pmos w=0.60u l=0.18u
xn10 yn1 a0 s10 vss sg13_lv_nmos w=0.90u l=0.13u
xn11 s10 a1b s11 vss sg13_lv_nmos w=0.90u l=0.13u
xn12 s11 en vss vss sg13_lv_nmos w=0.90u l=0.13u

xp20 yn2 a0b vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp21 yn2 a1 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp22 yn2 en vdd vdd sg13_lv_pmos w=0.60u l=0.18u
xn20 yn2 a0b s20 vss sg13_lv_nmos w=0.90u l=0.13u
xn21 s20 a1 s21 vss sg13_lv_nmos w=0.90u l=0.13u
xn22 s21 en vss vss sg13_lv_nmos w=0.90u l=0.13u

xp30 yn3 a0 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp31 yn3 a1 vdd vdd sg13_lv_pmos w=0.45u l=0.25u
xp32 yn3 en vdd vdd sg13_lv_pmos w=0.60u l=0.18u
xn30 yn3 a0 s30 vss sg13_lv_nmos w=0.90u l=0.13u
xn31 s30 a1 s31 vss sg13_lv_nmos w=0.90u l=0.13u
xn32 s31 en vss vss sg13_lv_nmos w=0.90u l=0.13u

* ACTIVE-HIGH OUTPUTS
* y drives four write drivers (8 um of NMOS gate) or four mux NAND2 inputs,
* plus 45 um of wire, about 15 fF. The pull-up is 2.4/0.18 um, the drive of the
* old 1.8/0.13 um at ss for 40 % of its leakage, because a deselected output is
* low at idle.
xpy0 y0 yn0 vdd vdd sg13_lv_pmos w=2.40u l=0.18u
xny0 y0 yn0 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpy1 y1 yn1 vdd vdd sg13_lv_pmos w=2.40u l=0.18u
xny1 y1 yn1 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpy2 y2 yn2 vdd vdd sg13_lv_pmos w=2.40u l=0.18u
xny2 y2 yn2 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpy3 y3 yn3 vdd vdd sg13_lv_pmos w=2.40u l=0.18u
xny3 y3 yn3 vss vss sg13_lv_nmos w=0.90u l=0.13u
.ends column_decoder
