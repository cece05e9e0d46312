.subckt booster pulse clk vwwl vdd vss

* KICK DELAY
* the word line must reach VDD from the still-held rail before the kick, so the
* kick waits about one driver delay; inverters track the driver across corners
xd1p d1 pulse vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ FO1 inverters, 2:1 PMOS
xd1n d1 pulse vss vss sg13_lv_nmos w=0.15u l=0.13u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd4n d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* KICK ENABLE
* pulse and clk end the kick at once, without the delay
xkpa kb pulse vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ FO4 into the release inverter and the kick chain
xkpb kb d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkpc kb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkna kb pulse km1 vss sg13_lv_nmos w=0.6u l=0.13u     $ three in series at 3x
xknb km1 d4 km2 vss sg13_lv_nmos w=0.6u l=0.13u
xknc km2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u

* PRECHARGE RELEASE
* supplied from the rail, so pg reaches the boosted level and the precharge PMOS
* stays off under the kick
xrp pg kb vwwl vwwl sg13_lv_pmos w=0.6u l=0.13u      $ FO4 on the precharge gate
xrn pg kb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpre vwwl pg vdd vwwl sg13_lv_pmos w=8u l=0.13u ng=4

* KICK DRIVER
xk1p k1 kb vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ FO3 taper to the bottom plate
xk1n k1 kb vss vss sg13_lv_nmos w=0.15u l=0.13u
xk2p k2 k1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xk2n k2 k1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xk3p bottom k2 vdd vdd sg13_lv_pmos w=2u l=0.13u        $ FO3 on the capacitor and its bottom-plate parasitic
xk3n bottom k2 vss vss sg13_lv_nmos w=1u l=0.13u

* BOOTSTRAP CAPACITOR
* top plate on the rail, bottom plate on the driver
xcb vwwl bottom cap_cmim w=3u l=3u                     $ sized on the rail load for 1.45 V peak at ff
.ends booster
