.subckt booster pulse clk vwwl vdd vss

* KICK DELAY
* The kick waits four gates after pulse, when the selected word line has
* charged to 0.8 (ff) to 0.95 (ss) of VDD, and still inside the code 0 pulse
* at ss and sf. The extracted line carries 33 fF of wiring: after two gates
* the kick came at 0.6 to 0.7 of VDD, and the line took the boost back from
* the rail.
xd1p d1 pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ minimum gate, light load on pulse
xd1n d1 pulse vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ minimum gate, about 25 ps at tt
xd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ as xd2
xd3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ as xd2
xd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* KICK ENABLE
xkpa kb pulse vdd vdd sg13_lv_pmos w=1u l=0.13u        $ reset edge only
xkpb kb d4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xkpc kb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xkna kb d4 km1 vss sg13_lv_nmos w=2.4u l=0.13u         $ late input at the output, three in series at 3x
xknb km1 pulse km2 vss sg13_lv_nmos w=2.4u l=0.13u     $ drives the kick inverter and the release, about 14 fF
xknc km2 clk vss vss sg13_lv_nmos w=2.4u l=0.13u

* PRECHARGE RELEASE
xmp pgm kb vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ FO4 into the precharge gate
xmn pgm kb vss vss sg13_lv_nmos w=1u l=0.13u
xpre vwwl pgm vdd vwwl sg13_lv_pmos w=16u l=0.13u ng=8 $ holds the rail while the line charges; 8 um let it sag 0.1 V at tt
xhp pg kb vwwl vwwl sg13_lv_pmos w=0.3u l=0.13u        $ minimum, from the rail so the gate follows the boost
xhn pg kb vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold vwwl pg vdd vwwl sg13_lv_pmos w=1u l=0.13u       $ keeps the rail at VDD between writes

* KICK DRIVER
xk3p bottom kb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ one stage, bottom plate and its wire about 30 fF
xk3n bottom kb vss vss sg13_lv_nmos w=2u l=0.13u ng=2   $ falls with clk, not timed

* BOOTSTRAP CAPACITOR
xcb vwwl bottom cap_cmim w=5.6u l=5.6u                  $ about 46 fF for the extracted line, code 31 peak at ff 1.45 V against 1.5 V
.ends booster
