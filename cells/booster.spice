.subckt booster pulse clk vwwl vdd vss

* KICK DELAY
xd1p d1 pulse vdd vdd sg13_lv_pmos w=0.6u l=0.25u
xd1n d1 pulse vss vss sg13_lv_nmos w=0.3u l=0.25u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.25u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.25u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.25u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.25u
xd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.25u

* KICK ENABLE
xkpa kb pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkpb kb d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkpc kb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkna kb pulse km1 vss sg13_lv_nmos w=0.9u l=0.13u
xknb km1 d4 km2 vss sg13_lv_nmos w=0.9u l=0.13u
xknc km2 clk vss vss sg13_lv_nmos w=0.9u l=0.13u

* PRECHARGE RELEASE
xmp pgm kb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn pgm kb vss vss sg13_lv_nmos w=1u l=0.13u
xpre vwwl pgm vdd vwwl sg13_lv_pmos w=8u l=0.13u ng=4
xhp pg kb vwwl vwwl sg13_lv_pmos w=0.3u l=0.13u
xhn pg kb vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold vwwl pg vdd vwwl sg13_lv_pmos w=1u l=0.13u

* KICK DRIVER
xk1p k1 kb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk1n k1 kb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk2p k2 k1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xk2n k2 k1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xk3p bottom k2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xk3n bottom k2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* BOOTSTRAP CAPACITOR
xcb vwwl bottom cap_cmim w=3.3u l=3.3u
.ends booster
