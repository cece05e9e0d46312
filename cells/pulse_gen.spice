.subckt pulse_gen start clk pw0 pw1 pw2 pw3 pw4 pulse vdd vss

* CODE DECODE
* upper bits pw[4:2] as a 7-step thermometer h1..h7, lower bits pw[1:0] as l1..l3,
* then en_k = (code >= k) with k = 4K + j
xhd1pa hd1_m1 pw4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u  $ static decode, minimum sizes, off the timing path
xhd1pb hd1_m2 pw3 hd1_m1 vdd sg13_lv_pmos w=0.9u l=0.13u
xhd1pc h1b pw2 hd1_m2 vdd sg13_lv_pmos w=0.9u l=0.13u
xhd1na h1b pw4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd1nb h1b pw3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd1nc h1b pw2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhi1p h1 h1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi1n h1 h1b vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd2pa hd2_m pw4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhd2pb h2b pw3 hd2_m vdd sg13_lv_pmos w=0.6u l=0.13u
xhd2na h2b pw4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd2nb h2b pw3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhi2p h2 h2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi2n h2 h2b vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd3pa1 hd3_t pw3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhd3pa2 hd3_t pw2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhd3pb h3b pw4 hd3_t vdd sg13_lv_pmos w=0.6u l=0.13u
xhd3na1 h3b pw3 hd3_m vss sg13_lv_nmos w=0.3u l=0.13u
xhd3na2 hd3_m pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhd3nb h3b pw4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhi3p h3 h3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi3n h3 h3b vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd4p h4b pw4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd4n h4b pw4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xhi4p h4 h4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi4n h4 h4b vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd5pa1 hd5_t pw3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhd5pa2 h5b pw2 hd5_t vdd sg13_lv_pmos w=0.6u l=0.13u
xhd5pb h5b pw4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd5na1 hd5_m pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhd5na2 hd5_m pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhd5nb h5b pw4 hd5_m vss sg13_lv_nmos w=0.3u l=0.13u
xhi5p h5 h5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi5n h5 h5b vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd6pa h6b pw4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd6pb h6b pw3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd6na h6b pw4 hd6_m vss sg13_lv_nmos w=0.3u l=0.13u
xhd6nb hd6_m pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi6p h6 h6b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi6n h6 h6b vss vss sg13_lv_nmos w=0.15u l=0.13u
xhd7pa h7b pw4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd7pb h7b pw3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd7pc h7b pw2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhd7na h7b pw4 hd7_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xhd7nb hd7_m1 pw3 hd7_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xhd7nc hd7_m2 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi7p h7 h7b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi7n h7 h7b vss vss sg13_lv_nmos w=0.15u l=0.13u
xld1pa ld1_m pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xld1pb l1b pw0 ld1_m vdd sg13_lv_pmos w=0.6u l=0.13u
xld1na l1b pw1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xld1nb l1b pw0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xli1p l1 l1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xli1n l1 l1b vss vss sg13_lv_nmos w=0.15u l=0.13u
xld3pa l3b pw1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xld3pb l3b pw0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xld3na l3b pw1 ld3_m vss sg13_lv_nmos w=0.3u l=0.13u
xld3nb ld3_m pw0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xli3p l3 l3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xli3n l3 l3b vss vss sg13_lv_nmos w=0.15u l=0.13u

xed1pa ed1_m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed1pb dis1 l1 ed1_m vdd sg13_lv_pmos w=0.6u l=0.13u
xed1na dis1 h1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed1nb dis1 l1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei1p en1 dis1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei1n en1 dis1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed2pa ed2_m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed2pb dis2 pw1 ed2_m vdd sg13_lv_pmos w=0.6u l=0.13u
xed2na dis2 h1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed2nb dis2 pw1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei2p en2 dis2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei2n en2 dis2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed3pa ed3_m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed3pb dis3 l3 ed3_m vdd sg13_lv_pmos w=0.6u l=0.13u
xed3na dis3 h1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed3nb dis3 l3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei3p en3 dis3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei3n en3 dis3 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en4 = h1
xed5pa1 ed5_t h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed5pa2 ed5_t l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed5pb dis5 h2 ed5_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed5na1 dis5 h1 ed5_m vss sg13_lv_nmos w=0.3u l=0.13u
xed5na2 ed5_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed5nb dis5 h2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei5p en5 dis5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei5n en5 dis5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed6pa1 ed6_t h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed6pa2 ed6_t pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed6pb dis6 h2 ed6_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed6na1 dis6 h1 ed6_m vss sg13_lv_nmos w=0.3u l=0.13u
xed6na2 ed6_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed6nb dis6 h2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei6p en6 dis6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei6n en6 dis6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed7pa1 ed7_t h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed7pa2 ed7_t l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed7pb dis7 h2 ed7_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed7na1 dis7 h1 ed7_m vss sg13_lv_nmos w=0.3u l=0.13u
xed7na2 ed7_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed7nb dis7 h2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei7p en7 dis7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei7n en7 dis7 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en8 = h2
xed9pa1 ed9_t h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed9pa2 ed9_t l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed9pb dis9 h3 ed9_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed9na1 dis9 h2 ed9_m vss sg13_lv_nmos w=0.3u l=0.13u
xed9na2 ed9_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed9nb dis9 h3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei9p en9 dis9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei9n en9 dis9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed10pa1 ed10_t h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed10pa2 ed10_t pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed10pb dis10 h3 ed10_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed10na1 dis10 h2 ed10_m vss sg13_lv_nmos w=0.3u l=0.13u
xed10na2 ed10_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed10nb dis10 h3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei10p en10 dis10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei10n en10 dis10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed11pa1 ed11_t h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed11pa2 ed11_t l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed11pb dis11 h3 ed11_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed11na1 dis11 h2 ed11_m vss sg13_lv_nmos w=0.3u l=0.13u
xed11na2 ed11_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed11nb dis11 h3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei11p en11 dis11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei11n en11 dis11 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en12 = h3
xed13pa1 ed13_t h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed13pa2 ed13_t l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed13pb dis13 h4 ed13_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed13na1 dis13 h3 ed13_m vss sg13_lv_nmos w=0.3u l=0.13u
xed13na2 ed13_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed13nb dis13 h4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei13p en13 dis13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei13n en13 dis13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed14pa1 ed14_t h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed14pa2 ed14_t pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed14pb dis14 h4 ed14_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed14na1 dis14 h3 ed14_m vss sg13_lv_nmos w=0.3u l=0.13u
xed14na2 ed14_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed14nb dis14 h4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei14p en14 dis14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei14n en14 dis14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed15pa1 ed15_t h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed15pa2 ed15_t l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed15pb dis15 h4 ed15_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed15na1 dis15 h3 ed15_m vss sg13_lv_nmos w=0.3u l=0.13u
xed15na2 ed15_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed15nb dis15 h4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei15p en15 dis15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei15n en15 dis15 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en16 = h4
xed17pa1 ed17_t h4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed17pa2 ed17_t l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed17pb dis17 h5 ed17_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed17na1 dis17 h4 ed17_m vss sg13_lv_nmos w=0.3u l=0.13u
xed17na2 ed17_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed17nb dis17 h5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei17p en17 dis17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei17n en17 dis17 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed18pa1 ed18_t h4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed18pa2 ed18_t pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed18pb dis18 h5 ed18_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed18na1 dis18 h4 ed18_m vss sg13_lv_nmos w=0.3u l=0.13u
xed18na2 ed18_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed18nb dis18 h5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei18p en18 dis18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei18n en18 dis18 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed19pa1 ed19_t h4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed19pa2 ed19_t l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed19pb dis19 h5 ed19_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed19na1 dis19 h4 ed19_m vss sg13_lv_nmos w=0.3u l=0.13u
xed19na2 ed19_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed19nb dis19 h5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei19p en19 dis19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei19n en19 dis19 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en20 = h5
xed21pa1 ed21_t h5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed21pa2 ed21_t l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed21pb dis21 h6 ed21_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed21na1 dis21 h5 ed21_m vss sg13_lv_nmos w=0.3u l=0.13u
xed21na2 ed21_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed21nb dis21 h6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei21p en21 dis21 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei21n en21 dis21 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed22pa1 ed22_t h5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed22pa2 ed22_t pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed22pb dis22 h6 ed22_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed22na1 dis22 h5 ed22_m vss sg13_lv_nmos w=0.3u l=0.13u
xed22na2 ed22_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed22nb dis22 h6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei22p en22 dis22 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei22n en22 dis22 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed23pa1 ed23_t h5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed23pa2 ed23_t l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed23pb dis23 h6 ed23_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed23na1 dis23 h5 ed23_m vss sg13_lv_nmos w=0.3u l=0.13u
xed23na2 ed23_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed23nb dis23 h6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei23p en23 dis23 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei23n en23 dis23 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en24 = h6
xed25pa1 ed25_t h6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed25pa2 ed25_t l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed25pb dis25 h7 ed25_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed25na1 dis25 h6 ed25_m vss sg13_lv_nmos w=0.3u l=0.13u
xed25na2 ed25_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed25nb dis25 h7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei25p en25 dis25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei25n en25 dis25 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed26pa1 ed26_t h6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed26pa2 ed26_t pw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed26pb dis26 h7 ed26_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed26na1 dis26 h6 ed26_m vss sg13_lv_nmos w=0.3u l=0.13u
xed26na2 ed26_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed26nb dis26 h7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei26p en26 dis26 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei26n en26 dis26 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed27pa1 ed27_t h6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed27pa2 ed27_t l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xed27pb dis27 h7 ed27_t vdd sg13_lv_pmos w=0.6u l=0.13u
xed27na1 dis27 h6 ed27_m vss sg13_lv_nmos w=0.3u l=0.13u
xed27na2 ed27_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xed27nb dis27 h7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xei27p en27 dis27 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei27n en27 dis27 vss vss sg13_lv_nmos w=0.15u l=0.13u
* en28 = h7
xed29pa dis29 h7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed29pb dis29 l1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed29na dis29 h7 ed29_m vss sg13_lv_nmos w=0.3u l=0.13u
xed29nb ed29_m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xei29p en29 dis29 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei29n en29 dis29 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed30pa dis30 h7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed30pb dis30 pw1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed30na dis30 h7 ed30_m vss sg13_lv_nmos w=0.3u l=0.13u
xed30nb ed30_m pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xei30p en30 dis30 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei30n en30 dis30 vss vss sg13_lv_nmos w=0.15u l=0.13u
xed31pa dis31 h7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed31pb dis31 l3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed31na dis31 h7 ed31_m vss sg13_lv_nmos w=0.3u l=0.13u
xed31nb ed31_m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xei31p en31 dis31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xei31n en31 dis31 vss vss sg13_lv_nmos w=0.15u l=0.13u

* BASE DELAY
* sets T_WL(0); the pulse itself starts from start, the line from f0
xbd0p b1 start vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ FO1 chain, minimum NMOS, 2x PMOS
xbd0n b1 start vss vss sg13_lv_nmos w=0.15u l=0.13u
xbd1p b2 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbd1n b2 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbd2p b3 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbd2n b3 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbd3p f0 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbd3n f0 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* DELAY LINE
* forward through enabled cells, turned back at the first disabled one; clk low resets every cell at once
xc1fapa fa1 f0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum gates keep the switched charge near 5 fF a cell
xc1fapb fa1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc1fapc fa1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc1fana fa1 f0 c1fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc1fanb c1fa_m1 en1 c1fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc1fanc c1fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1fr fa1 fr1 vss rhigh w=0.5u l=6u  $ most of each step is this RC, which tracks the corners less than gate delay
xc1fip f1 fr1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1fin f1 fr1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc1rpc ra1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc1rpr ra1 r2 c1r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc1rpf c1r_t f0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1rpd c1r_t dis1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1rnc ra1 clk c1r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc1rnr c1r_m r2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1rnf c1r_m f0 c1r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc1rnd c1r_n dis1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1rr ra1 rr1 vss rhigh w=0.5u l=6u
xc2fapa fa2 f1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc2fapb fa2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc2fapc fa2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc2fana fa2 f1 c2fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc2fanb c2fa_m1 en2 c2fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc2fanc c2fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2fr fa2 fr2 vss rhigh w=0.5u l=6u
xc2fip f2 fr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2fin f2 fr2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc2rpc ra2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc2rpr ra2 r3 c2r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc2rpf c2r_t f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2rpd c2r_t dis2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2rnc ra2 clk c2r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc2rnr c2r_m r3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2rnf c2r_m f1 c2r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc2rnd c2r_n dis2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2rr ra2 rr2 vss rhigh w=0.5u l=6u
xc2rip r2 rr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2rin r2 rr2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc3fapa fa3 f2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc3fapb fa3 en3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc3fapc fa3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc3fana fa3 f2 c3fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc3fanb c3fa_m1 en3 c3fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc3fanc c3fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3fr fa3 fr3 vss rhigh w=0.5u l=6u
xc3fip f3 fr3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc3fin f3 fr3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc3rpc ra3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc3rpr ra3 r4 c3r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc3rpf c3r_t f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc3rpd c3r_t dis3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc3rnc ra3 clk c3r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc3rnr c3r_m r4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3rnf c3r_m f2 c3r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc3rnd c3r_n dis3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3rr ra3 rr3 vss rhigh w=0.5u l=6u
xc3rip r3 rr3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc3rin r3 rr3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc4fapa fa4 f3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc4fapb fa4 h1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc4fapc fa4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc4fana fa4 f3 c4fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc4fanb c4fa_m1 h1 c4fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc4fanc c4fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4fr fa4 fr4 vss rhigh w=0.5u l=6u
xc4fip f4 fr4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc4fin f4 fr4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc4rpc ra4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc4rpr ra4 r5 c4r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc4rpf c4r_t f3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc4rpd c4r_t h1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc4rnc ra4 clk c4r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc4rnr c4r_m r5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4rnf c4r_m f3 c4r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc4rnd c4r_n h1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4rr ra4 rr4 vss rhigh w=0.5u l=6u
xc4rip r4 rr4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc4rin r4 rr4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc5fapa fa5 f4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc5fapb fa5 en5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc5fapc fa5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc5fana fa5 f4 c5fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc5fanb c5fa_m1 en5 c5fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc5fanc c5fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5fr fa5 fr5 vss rhigh w=0.5u l=6u
xc5fip f5 fr5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5fin f5 fr5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc5rpc ra5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc5rpr ra5 r6 c5r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc5rpf c5r_t f4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5rpd c5r_t dis5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5rnc ra5 clk c5r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc5rnr c5r_m r6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5rnf c5r_m f4 c5r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc5rnd c5r_n dis5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5rr ra5 rr5 vss rhigh w=0.5u l=6u
xc5rip r5 rr5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc5rin r5 rr5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc6fapa fa6 f5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc6fapb fa6 en6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc6fapc fa6 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc6fana fa6 f5 c6fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc6fanb c6fa_m1 en6 c6fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc6fanc c6fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6fr fa6 fr6 vss rhigh w=0.5u l=6u
xc6fip f6 fr6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc6fin f6 fr6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc6rpc ra6 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc6rpr ra6 r7 c6r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc6rpf c6r_t f5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc6rpd c6r_t dis6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc6rnc ra6 clk c6r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc6rnr c6r_m r7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6rnf c6r_m f5 c6r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc6rnd c6r_n dis6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6rr ra6 rr6 vss rhigh w=0.5u l=6u
xc6rip r6 rr6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc6rin r6 rr6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc7fapa fa7 f6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc7fapb fa7 en7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc7fapc fa7 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc7fana fa7 f6 c7fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc7fanb c7fa_m1 en7 c7fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc7fanc c7fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc7fr fa7 fr7 vss rhigh w=0.5u l=6u
xc7fip f7 fr7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc7fin f7 fr7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc7rpc ra7 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc7rpr ra7 r8 c7r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc7rpf c7r_t f6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc7rpd c7r_t dis7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc7rnc ra7 clk c7r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc7rnr c7r_m r8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc7rnf c7r_m f6 c7r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc7rnd c7r_n dis7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc7rr ra7 rr7 vss rhigh w=0.5u l=6u
xc7rip r7 rr7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc7rin r7 rr7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc8fapa fa8 f7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc8fapb fa8 h2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc8fapc fa8 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc8fana fa8 f7 c8fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc8fanb c8fa_m1 h2 c8fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc8fanc c8fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc8fr fa8 fr8 vss rhigh w=0.5u l=6u
xc8fip f8 fr8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc8fin f8 fr8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc8rpc ra8 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc8rpr ra8 r9 c8r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc8rpf c8r_t f7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc8rpd c8r_t h2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc8rnc ra8 clk c8r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc8rnr c8r_m r9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc8rnf c8r_m f7 c8r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc8rnd c8r_n h2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc8rr ra8 rr8 vss rhigh w=0.5u l=6u
xc8rip r8 rr8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc8rin r8 rr8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc9fapa fa9 f8 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc9fapb fa9 en9 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc9fapc fa9 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc9fana fa9 f8 c9fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc9fanb c9fa_m1 en9 c9fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc9fanc c9fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc9fr fa9 fr9 vss rhigh w=0.5u l=6u
xc9fip f9 fr9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc9fin f9 fr9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc9rpc ra9 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc9rpr ra9 r10 c9r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc9rpf c9r_t f8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc9rpd c9r_t dis9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc9rnc ra9 clk c9r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc9rnr c9r_m r10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc9rnf c9r_m f8 c9r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc9rnd c9r_n dis9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc9rr ra9 rr9 vss rhigh w=0.5u l=6u
xc9rip r9 rr9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc9rin r9 rr9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc10fapa fa10 f9 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc10fapb fa10 en10 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc10fapc fa10 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc10fana fa10 f9 c10fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc10fanb c10fa_m1 en10 c10fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc10fanc c10fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc10fr fa10 fr10 vss rhigh w=0.5u l=6u
xc10fip f10 fr10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc10fin f10 fr10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc10rpc ra10 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc10rpr ra10 r11 c10r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc10rpf c10r_t f9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc10rpd c10r_t dis10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc10rnc ra10 clk c10r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc10rnr c10r_m r11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc10rnf c10r_m f9 c10r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc10rnd c10r_n dis10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc10rr ra10 rr10 vss rhigh w=0.5u l=6u
xc10rip r10 rr10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc10rin r10 rr10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc11fapa fa11 f10 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc11fapb fa11 en11 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc11fapc fa11 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc11fana fa11 f10 c11fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc11fanb c11fa_m1 en11 c11fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc11fanc c11fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc11fr fa11 fr11 vss rhigh w=0.5u l=6u
xc11fip f11 fr11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc11fin f11 fr11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc11rpc ra11 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc11rpr ra11 r12 c11r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc11rpf c11r_t f10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc11rpd c11r_t dis11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc11rnc ra11 clk c11r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc11rnr c11r_m r12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc11rnf c11r_m f10 c11r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc11rnd c11r_n dis11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc11rr ra11 rr11 vss rhigh w=0.5u l=6u
xc11rip r11 rr11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc11rin r11 rr11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc12fapa fa12 f11 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc12fapb fa12 h3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc12fapc fa12 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc12fana fa12 f11 c12fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc12fanb c12fa_m1 h3 c12fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc12fanc c12fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc12fr fa12 fr12 vss rhigh w=0.5u l=6u
xc12fip f12 fr12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc12fin f12 fr12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc12rpc ra12 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc12rpr ra12 r13 c12r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc12rpf c12r_t f11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc12rpd c12r_t h3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc12rnc ra12 clk c12r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc12rnr c12r_m r13 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc12rnf c12r_m f11 c12r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc12rnd c12r_n h3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc12rr ra12 rr12 vss rhigh w=0.5u l=6u
xc12rip r12 rr12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc12rin r12 rr12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc13fapa fa13 f12 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc13fapb fa13 en13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc13fapc fa13 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc13fana fa13 f12 c13fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc13fanb c13fa_m1 en13 c13fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc13fanc c13fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc13fr fa13 fr13 vss rhigh w=0.5u l=6u
xc13fip f13 fr13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc13fin f13 fr13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc13rpc ra13 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc13rpr ra13 r14 c13r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc13rpf c13r_t f12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc13rpd c13r_t dis13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc13rnc ra13 clk c13r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc13rnr c13r_m r14 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc13rnf c13r_m f12 c13r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc13rnd c13r_n dis13 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc13rr ra13 rr13 vss rhigh w=0.5u l=6u
xc13rip r13 rr13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc13rin r13 rr13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc14fapa fa14 f13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc14fapb fa14 en14 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc14fapc fa14 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc14fana fa14 f13 c14fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc14fanb c14fa_m1 en14 c14fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc14fanc c14fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc14fr fa14 fr14 vss rhigh w=0.5u l=6u
xc14fip f14 fr14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc14fin f14 fr14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc14rpc ra14 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc14rpr ra14 r15 c14r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc14rpf c14r_t f13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc14rpd c14r_t dis14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc14rnc ra14 clk c14r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc14rnr c14r_m r15 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc14rnf c14r_m f13 c14r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc14rnd c14r_n dis14 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc14rr ra14 rr14 vss rhigh w=0.5u l=6u
xc14rip r14 rr14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc14rin r14 rr14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc15fapa fa15 f14 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc15fapb fa15 en15 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc15fapc fa15 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc15fana fa15 f14 c15fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc15fanb c15fa_m1 en15 c15fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc15fanc c15fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc15fr fa15 fr15 vss rhigh w=0.5u l=6u
xc15fip f15 fr15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc15fin f15 fr15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc15rpc ra15 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc15rpr ra15 r16 c15r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc15rpf c15r_t f14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc15rpd c15r_t dis15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc15rnc ra15 clk c15r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc15rnr c15r_m r16 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc15rnf c15r_m f14 c15r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc15rnd c15r_n dis15 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc15rr ra15 rr15 vss rhigh w=0.5u l=6u
xc15rip r15 rr15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc15rin r15 rr15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc16fapa fa16 f15 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc16fapb fa16 h4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc16fapc fa16 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc16fana fa16 f15 c16fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc16fanb c16fa_m1 h4 c16fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc16fanc c16fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc16fr fa16 fr16 vss rhigh w=0.5u l=6u
xc16fip f16 fr16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc16fin f16 fr16 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc16rpc ra16 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc16rpr ra16 r17 c16r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc16rpf c16r_t f15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc16rpd c16r_t h4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc16rnc ra16 clk c16r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc16rnr c16r_m r17 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc16rnf c16r_m f15 c16r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc16rnd c16r_n h4b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc16rr ra16 rr16 vss rhigh w=0.5u l=6u
xc16rip r16 rr16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc16rin r16 rr16 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc17fapa fa17 f16 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc17fapb fa17 en17 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc17fapc fa17 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc17fana fa17 f16 c17fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc17fanb c17fa_m1 en17 c17fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc17fanc c17fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc17fr fa17 fr17 vss rhigh w=0.5u l=6u
xc17fip f17 fr17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc17fin f17 fr17 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc17rpc ra17 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc17rpr ra17 r18 c17r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc17rpf c17r_t f16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc17rpd c17r_t dis17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc17rnc ra17 clk c17r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc17rnr c17r_m r18 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc17rnf c17r_m f16 c17r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc17rnd c17r_n dis17 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc17rr ra17 rr17 vss rhigh w=0.5u l=6u
xc17rip r17 rr17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc17rin r17 rr17 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc18fapa fa18 f17 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc18fapb fa18 en18 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc18fapc fa18 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc18fana fa18 f17 c18fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc18fanb c18fa_m1 en18 c18fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc18fanc c18fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc18fr fa18 fr18 vss rhigh w=0.5u l=6u
xc18fip f18 fr18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc18fin f18 fr18 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc18rpc ra18 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc18rpr ra18 r19 c18r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc18rpf c18r_t f17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc18rpd c18r_t dis18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc18rnc ra18 clk c18r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc18rnr c18r_m r19 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc18rnf c18r_m f17 c18r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc18rnd c18r_n dis18 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc18rr ra18 rr18 vss rhigh w=0.5u l=6u
xc18rip r18 rr18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc18rin r18 rr18 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc19fapa fa19 f18 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc19fapb fa19 en19 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc19fapc fa19 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc19fana fa19 f18 c19fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc19fanb c19fa_m1 en19 c19fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc19fanc c19fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc19fr fa19 fr19 vss rhigh w=0.5u l=6u
xc19fip f19 fr19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc19fin f19 fr19 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc19rpc ra19 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc19rpr ra19 r20 c19r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc19rpf c19r_t f18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc19rpd c19r_t dis19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc19rnc ra19 clk c19r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc19rnr c19r_m r20 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc19rnf c19r_m f18 c19r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc19rnd c19r_n dis19 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc19rr ra19 rr19 vss rhigh w=0.5u l=6u
xc19rip r19 rr19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc19rin r19 rr19 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc20fapa fa20 f19 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc20fapb fa20 h5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc20fapc fa20 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc20fana fa20 f19 c20fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc20fanb c20fa_m1 h5 c20fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc20fanc c20fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc20fr fa20 fr20 vss rhigh w=0.5u l=6u
xc20fip f20 fr20 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc20fin f20 fr20 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc20rpc ra20 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc20rpr ra20 r21 c20r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc20rpf c20r_t f19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc20rpd c20r_t h5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc20rnc ra20 clk c20r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc20rnr c20r_m r21 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc20rnf c20r_m f19 c20r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc20rnd c20r_n h5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc20rr ra20 rr20 vss rhigh w=0.5u l=6u
xc20rip r20 rr20 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc20rin r20 rr20 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc21fapa fa21 f20 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc21fapb fa21 en21 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc21fapc fa21 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc21fana fa21 f20 c21fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc21fanb c21fa_m1 en21 c21fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc21fanc c21fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc21fr fa21 fr21 vss rhigh w=0.5u l=6u
xc21fip f21 fr21 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc21fin f21 fr21 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc21rpc ra21 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc21rpr ra21 r22 c21r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc21rpf c21r_t f20 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc21rpd c21r_t dis21 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc21rnc ra21 clk c21r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc21rnr c21r_m r22 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc21rnf c21r_m f20 c21r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc21rnd c21r_n dis21 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc21rr ra21 rr21 vss rhigh w=0.5u l=6u
xc21rip r21 rr21 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc21rin r21 rr21 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc22fapa fa22 f21 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc22fapb fa22 en22 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc22fapc fa22 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc22fana fa22 f21 c22fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc22fanb c22fa_m1 en22 c22fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc22fanc c22fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc22fr fa22 fr22 vss rhigh w=0.5u l=6u
xc22fip f22 fr22 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc22fin f22 fr22 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc22rpc ra22 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc22rpr ra22 r23 c22r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc22rpf c22r_t f21 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc22rpd c22r_t dis22 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc22rnc ra22 clk c22r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc22rnr c22r_m r23 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc22rnf c22r_m f21 c22r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc22rnd c22r_n dis22 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc22rr ra22 rr22 vss rhigh w=0.5u l=6u
xc22rip r22 rr22 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc22rin r22 rr22 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc23fapa fa23 f22 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc23fapb fa23 en23 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc23fapc fa23 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc23fana fa23 f22 c23fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc23fanb c23fa_m1 en23 c23fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc23fanc c23fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc23fr fa23 fr23 vss rhigh w=0.5u l=6u
xc23fip f23 fr23 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc23fin f23 fr23 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc23rpc ra23 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc23rpr ra23 r24 c23r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc23rpf c23r_t f22 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc23rpd c23r_t dis23 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc23rnc ra23 clk c23r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc23rnr c23r_m r24 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc23rnf c23r_m f22 c23r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc23rnd c23r_n dis23 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc23rr ra23 rr23 vss rhigh w=0.5u l=6u
xc23rip r23 rr23 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc23rin r23 rr23 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc24fapa fa24 f23 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc24fapb fa24 h6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc24fapc fa24 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc24fana fa24 f23 c24fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc24fanb c24fa_m1 h6 c24fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc24fanc c24fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc24fr fa24 fr24 vss rhigh w=0.5u l=6u
xc24fip f24 fr24 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc24fin f24 fr24 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc24rpc ra24 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc24rpr ra24 r25 c24r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc24rpf c24r_t f23 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc24rpd c24r_t h6b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc24rnc ra24 clk c24r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc24rnr c24r_m r25 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc24rnf c24r_m f23 c24r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc24rnd c24r_n h6b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc24rr ra24 rr24 vss rhigh w=0.5u l=6u
xc24rip r24 rr24 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc24rin r24 rr24 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc25fapa fa25 f24 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc25fapb fa25 en25 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc25fapc fa25 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc25fana fa25 f24 c25fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc25fanb c25fa_m1 en25 c25fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc25fanc c25fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc25fr fa25 fr25 vss rhigh w=0.5u l=6u
xc25fip f25 fr25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc25fin f25 fr25 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc25rpc ra25 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc25rpr ra25 r26 c25r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc25rpf c25r_t f24 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc25rpd c25r_t dis25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc25rnc ra25 clk c25r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc25rnr c25r_m r26 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc25rnf c25r_m f24 c25r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc25rnd c25r_n dis25 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc25rr ra25 rr25 vss rhigh w=0.5u l=6u
xc25rip r25 rr25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc25rin r25 rr25 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc26fapa fa26 f25 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc26fapb fa26 en26 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc26fapc fa26 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc26fana fa26 f25 c26fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc26fanb c26fa_m1 en26 c26fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc26fanc c26fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc26fr fa26 fr26 vss rhigh w=0.5u l=6u
xc26fip f26 fr26 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc26fin f26 fr26 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc26rpc ra26 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc26rpr ra26 r27 c26r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc26rpf c26r_t f25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc26rpd c26r_t dis26 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc26rnc ra26 clk c26r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc26rnr c26r_m r27 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc26rnf c26r_m f25 c26r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc26rnd c26r_n dis26 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc26rr ra26 rr26 vss rhigh w=0.5u l=6u
xc26rip r26 rr26 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc26rin r26 rr26 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc27fapa fa27 f26 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc27fapb fa27 en27 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc27fapc fa27 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc27fana fa27 f26 c27fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc27fanb c27fa_m1 en27 c27fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc27fanc c27fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc27fr fa27 fr27 vss rhigh w=0.5u l=6u
xc27fip f27 fr27 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc27fin f27 fr27 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc27rpc ra27 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc27rpr ra27 r28 c27r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc27rpf c27r_t f26 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc27rpd c27r_t dis27 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc27rnc ra27 clk c27r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc27rnr c27r_m r28 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc27rnf c27r_m f26 c27r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc27rnd c27r_n dis27 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc27rr ra27 rr27 vss rhigh w=0.5u l=6u
xc27rip r27 rr27 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc27rin r27 rr27 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc28fapa fa28 f27 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc28fapb fa28 h7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc28fapc fa28 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc28fana fa28 f27 c28fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc28fanb c28fa_m1 h7 c28fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc28fanc c28fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc28fr fa28 fr28 vss rhigh w=0.5u l=6u
xc28fip f28 fr28 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc28fin f28 fr28 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc28rpc ra28 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc28rpr ra28 r29 c28r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc28rpf c28r_t f27 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc28rpd c28r_t h7b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc28rnc ra28 clk c28r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc28rnr c28r_m r29 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc28rnf c28r_m f27 c28r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc28rnd c28r_n h7b vss vss sg13_lv_nmos w=0.3u l=0.13u
xc28rr ra28 rr28 vss rhigh w=0.5u l=6u
xc28rip r28 rr28 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc28rin r28 rr28 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc29fapa fa29 f28 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc29fapb fa29 en29 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc29fapc fa29 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc29fana fa29 f28 c29fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc29fanb c29fa_m1 en29 c29fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc29fanc c29fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc29fr fa29 fr29 vss rhigh w=0.5u l=6u
xc29fip f29 fr29 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc29fin f29 fr29 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc29rpc ra29 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc29rpr ra29 r30 c29r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc29rpf c29r_t f28 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc29rpd c29r_t dis29 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc29rnc ra29 clk c29r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc29rnr c29r_m r30 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc29rnf c29r_m f28 c29r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc29rnd c29r_n dis29 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc29rr ra29 rr29 vss rhigh w=0.5u l=6u
xc29rip r29 rr29 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc29rin r29 rr29 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc30fapa fa30 f29 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc30fapb fa30 en30 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc30fapc fa30 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc30fana fa30 f29 c30fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc30fanb c30fa_m1 en30 c30fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc30fanc c30fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc30fr fa30 fr30 vss rhigh w=0.5u l=6u
xc30fip f30 fr30 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc30fin f30 fr30 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc30rpc ra30 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc30rpr ra30 r31 c30r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc30rpf c30r_t f29 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc30rpd c30r_t dis30 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc30rnc ra30 clk c30r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc30rnr c30r_m r31 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc30rnf c30r_m f29 c30r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc30rnd c30r_n dis30 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc30rr ra30 rr30 vss rhigh w=0.5u l=6u
xc30rip r30 rr30 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc30rin r30 rr30 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc31fapa fa31 f30 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc31fapb fa31 en31 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc31fapc fa31 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc31fana fa31 f30 c31fa_m1 vss sg13_lv_nmos w=0.3u l=0.13u
xc31fanb c31fa_m1 en31 c31fa_m2 vss sg13_lv_nmos w=0.3u l=0.13u
xc31fanc c31fa_m2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc31fr fa31 fr31 vss rhigh w=0.5u l=6u
xc31fip f31 fr31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc31fin f31 fr31 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc31rpc ra31 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc31rpr ra31 r32 c31r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc31rpf c31r_t f30 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc31rpd c31r_t dis31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc31rnc ra31 clk c31r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc31rnr c31r_m r32 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc31rnf c31r_m f30 c31r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc31rnd c31r_n dis31 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc31rr ra31 rr31 vss rhigh w=0.5u l=6u
xc31rip r31 rr31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc31rin r31 rr31 vss vss sg13_lv_nmos w=0.15u l=0.13u
* end of line: code 31 turns here
xc32rpc ra32 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc32rpr ra32 vss c32r_t vdd sg13_lv_pmos w=0.3u l=0.13u
xc32rpf c32r_t f31 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc32rpd c32r_t vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc32rnc ra32 clk c32r_m vss sg13_lv_nmos w=0.3u l=0.13u
xc32rnr c32r_m vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xc32rnf c32r_m f31 c32r_n vss sg13_lv_nmos w=0.3u l=0.13u
xc32rnd c32r_n vdd vss vss sg13_lv_nmos w=0.3u l=0.13u
xc32rr ra32 rr32 vss rhigh w=0.5u l=6u
xc32rip r32 rr32 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc32rin r32 rr32 vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT
* rr1 falls when the edge is back; clk in the gate keeps pulse low while the line resets
xpopa pb start vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ FO4 into the output inverter
xpopb pb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpopc pb rr1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpona pb start po_m1 vss sg13_lv_nmos w=1.2u l=0.13u
xponb po_m1 clk po_m2 vss sg13_lv_nmos w=1.2u l=0.13u
xponc po_m2 rr1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xpip pulse pb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ drives 16 NAND2 inputs and the booster, about 60 fF
xpin pulse pb vss vss sg13_lv_nmos w=2u l=0.13u
.ends pulse_gen
