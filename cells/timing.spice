.subckt timing_latch d q qb open openb hold vdd vss

* CAPTURE
* Clocked inverter, open while clk is low. The clocked devices sit next to the
* storage node so that a moving input never reaches it once closed.
xdn data_n d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stacked, drives only the storage node, about 6 fF
xcn qb open data_n vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ; small to keep the open line light
xdp data_p d vdd vdd sg13_lv_pmos w=0.8u l=0.18u ng=1 ; longer, off at idle, settles within the 4 ns left of the low phase
xcp qb openb data_p vdd sg13_lv_pmos w=0.25u l=0.18u ng=1 ; longer, off while closed, small to keep the openb line light

* OUTPUT
xqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO3.4 on 2 to 4 gate loads and wire, about 15 fF
xqp q qb vdd vdd sg13_lv_pmos w=1.2u l=0.18u ng=1 ; longer for a third of the leakage at ff, rise well within the low phase

* KEEPER
* The pull-down is clocked, because a long NMOS weak enough to lose to the
* clocked inverter leaks more than the whole latch at ff. The pull-up is a long
* PMOS that the clocked NMOS stack overrides by about six to one.
xkn qb q keep_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; holds the node only
xkc keep_n hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; on from ck, off before the latch opens
xkp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak hold, unclocked
.ends timing_latch

.subckt timing clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we re pw0 pw1 pw2 pw3 pw4
+ la0 la1 la2 la3 la4 la5 ld0 ld1 ld2 ld3 lpw0 lpw1 lpw2 lpw3 lpw4 ck pcb wph rph wstart vdd vss

* CK AND PRECHARGE DRIVERS
* Two stages from clk, kept weak on purpose so that ck and pcb keep the edge
* times that the rest of the macro was timed with.
xkbn ckb clk vss vss sg13_lv_nmos w=0.76u l=0.13u ng=1 ; FO5 into the ck and pcb drivers, sets the rising ck and pcb edges
xkbp ckb clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; 1.6 x Wn, sets the falling ck and pcb edges
xckn ck ckb vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; FO7 into about 100 fF
xckp ck ckb vdd vdd sg13_lv_pmos w=4u l=0.18u ng=2 ; off with the clock stopped low, longer for a third of the leakage
xpcn pcb ckb vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; FO6.5 into about 60 fF of precharge gates and wire
xpcp pcb ckb vdd vdd sg13_lv_pmos w=2.7u l=0.18u ng=1 ; off with the clock stopped low, longer for a third of the leakage

* LATCH OPEN
* open = NOR(clk, ck) closes one stage after clk rises but opens only after ck
* has fallen, later than wph, rph and wstart, which fall two stages after clk.
xopn1 open clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; FO4 on about 12 fF, fast close for hold
xopn2 open ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; opening edge only, not timed
xopp1 open_s clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two in series, opening edge only
xopp2 open ck open_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as above
xobn openb open vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; FO2.5: openb carries 17 clocked PMOS, about 12 fF
xobp openb open vdd vdd sg13_lv_pmos w=1.4u l=0.18u ng=1 ; off with the clock stopped low, longer for leakage

* INPUT LATCHES
xla0 a0 la0 a0_b open openb ck vdd vss timing_latch
xla1 a1 la1 a1_b open openb ck vdd vss timing_latch
xla2 a2 la2 a2_b open openb ck vdd vss timing_latch
xla3 a3 la3 a3_b open openb ck vdd vss timing_latch
xla4 a4 la4 a4_b open openb ck vdd vss timing_latch
xla5 a5 la5 a5_b open openb ck vdd vss timing_latch
xld0 d0 ld0 d0_b open openb ck vdd vss timing_latch
xld1 d1 ld1 d1_b open openb ck vdd vss timing_latch
xld2 d2 ld2 d2_b open openb ck vdd vss timing_latch
xld3 d3 ld3 d3_b open openb ck vdd vss timing_latch
xlpw0 pw0 lpw0 pw0_b open openb ck vdd vss timing_latch
xlpw1 pw1 lpw1 pw1_b open openb ck vdd vss timing_latch
xlpw2 pw2 lpw2 pw2_b open openb ck vdd vss timing_latch
xlpw3 pw3 lpw3 pw3_b open openb ck vdd vss timing_latch
xlpw4 pw4 lpw4 pw4_b open openb ck vdd vss timing_latch
xlwe we we_q we_b open openb ck vdd vss timing_latch
xlre re re_q re_b open openb ck vdd vss timing_latch

* WRITE PHASE
* wph = clk and latched we, gated at the clock pin so that an idle phase
* switches nothing but its own NAND input.
xwgn1 wph_b clk wph_n vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; NAND2 at 2 x unit, FO3 on the wph inverter
xwgn2 wph_n we_q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; settles in the low phase
xwgp1 wph_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; falling wph only, behind the clk-gated pull-down
xwgp2 wph_b we_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; not timed
xwpn wph wph_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; FO3.5 on about 20 fF: column decoder enable and the replica
xwpp wph wph_b vdd vdd sg13_lv_pmos w=1.4u l=0.18u ng=1 ; off at idle, longer for a third of the leakage

* READ PHASE
* rph = clk and latched re and not latched we.
xrgn1 rph_b clk rph_n1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; NAND3 at 3.2 x unit, FO2.5 on the rph inverter
xrgn2 rph_n1 re_q rph_n2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; settles in the low phase
xrgn3 rph_n2 we_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ; settles in the low phase
xrgp1 rph_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; falling rph, behind the clk-gated pull-down
xrgp2 rph_b re_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; not timed
xrgp3 rph_b we_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; not timed
xrpn rph rph_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; FO2.9 into about 40 fF
xrpp rph rph_b vdd vdd sg13_lv_pmos w=4.2u l=0.18u ng=1 ; off at idle, longer for a third of the leakage

* WRITE START
* A scaled replica of the column decoder NAND3 and inverter, loaded like the
* predecoded line, delays the rising edge of wph. It leaves out the row decoder
* stage and is sized to keep the delay of the full path. The NAND2 stands for the
* word-line driver and takes clk, so wstart falls with clk like wph.
xr1n1 rep1 wph rep1_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND3, a fifth of the column decoder's
xr1n2 rep1_a vdd vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ; the two tied-high NAND3 devices as one of twice the length
xr1p rep1 wph vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 ; NAND3 pull-up, half scale
xr2n rep2 rep1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ; column decoder inverter, a fifth of the real one
xr2p rep2 rep1 vdd vdd sg13_lv_pmos w=0.5u l=0.18u ng=1 ; off at idle, longer for leakage and for the replica's delay
xr4n vss rep2 vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 ; scaled gate load of the row decoder NMOS inputs and the line
xr4p vdd rep2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; scaled gate load of the row decoder PMOS inputs
xwgn3 wstart_b rep2 wstart_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; word-line driver NAND2, unit
xwgn4 wstart_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unit NAND2
xwgp3 wstart_b rep2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; unit NAND2
xwgp4 wstart_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; unit NAND2, resets wstart as clk falls
xwsn wstart wstart_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; FO3 into about 5 fF
xwsp wstart wstart_b vdd vdd sg13_lv_pmos w=0.6u l=0.18u ng=1 ; 2 x Wn, longer for leakage
.ends timing
