.subckt wwl_driver rs pulse vwwl wwl vdd vss

* ROW GATE
* pulse is the late input, so its NMOS sits at the output. The pull-ups run
* from the rail, so a deselected row holds the driver gate at VWWL and the
* driver PMOS stays at Vgs = 0 under the kick. From VDD it would sit at minus
* the boost and leak about six times more, 1 uA from the rail at ff.
xpr nb rs vwwl vwwl sg13_lv_pmos w=0.6u l=0.13u      $ FO4 from the pulse line, rise only resets nb
xpp nb pulse vwwl vwwl sg13_lv_pmos w=1.2u l=0.13u   $ ends the word line, FO3 into the driver gates
xnp nb pulse nmid vss sg13_lv_nmos w=1.2u l=0.13u    $ two in series at 2x, FO3 into the driver gate
xnr nmid rs vss vss sg13_lv_nmos w=1.2u l=0.13u      $ as xnp

* WORD-LINE DRIVER
* source and n-well on the boosted rail, so the word line follows it
xpd wwl nb vwwl vwwl sg13_lv_pmos w=1.75u l=0.18u ng=1
xpd2 wwl nb vwwl vwwl sg13_lv_pmos w=1.75u l=0.18u ng=1  $ 3.5 um in two at L 0.18: 87 % of the old 3/0.13 um drive at ss, 35 % of its leakage at ff, off in 15 rows
xnd wwl nb vss vss sg13_lv_nmos w=2u l=0.13u             $ fall sets the end of the pulse, FO4 on the line
.ends wwl_driver
