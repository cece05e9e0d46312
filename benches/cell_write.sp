* fossa critical write pulse of one cell, word line held at VDD
.include $ROOT/benches/drive.inc

* The rail is held at VDD, so the word line carries no boost and the critical
* pulse found here is an upper bound on the macro's. Widths are swept on a 10 ps
* grid at the source, and every write starts from the opposite stored value.
.param width_ps=500
.param data=1

* SUPPLIES
vsupply vdd 0 {vdd}
vrail vwwl 0 {vdd}
vdrive vdrv 0 {vdd}

* WORD LINE, DATA AND COLUMN SELECT
* pulse rises at 1 ns, the write driver has pulled its line low long before
vpulse ps 0 pulse(0 {vdd} 1n 30p 30p {width_ps*1e-12} 20n)
xpulse ps pulse vdrv bench_drive
vhigh hs 0 {vdd}
vdata ds 0 {data*vdd}
xselect hs rs vdrv bench_drive
xdata ds d vdrv bench_drive
xenable hs cwe vdrv bench_drive
xdriver rs pulse vwwl wwld vdd 0 wwl_driver

* LINES
* The drawn lines as pi models, the critical cell at their far end: the wiring
* capacitance of wwl15, wbl15 and wblb15 in the extracted cut (the sum of its C
* elements on each, from signoff extract of array_cut: 33.3, 8.7 and 5.9 fF) and
* the line resistance of cells/wireload16.spice (35.8 and 13.4 ohm).
rwwl wwld wwl 35.8
cwwld wwld 0 16.6f
cwwlf wwl 0 16.6f
xprecharge hs wbld wblbd rbl vdd precharge
xwrite cwe d wbld wblbd vdd 0 write_driver
rwbl wbld wbl 13.4
cwbld wbld 0 4.35f
cwblf wbl 0 4.35f
rwblb wblbd wblb 13.4
cwblbd wblbd 0 2.95f
cwblbf wblb 0 2.95f

* CELLS
* the critical cell, and fifteen cells of its row on lines at VDD
xcell wwl wbl wblb 0 rbl vdd 0 bitcell8t
xrow1 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow2 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow3 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow4 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow5 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow6 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow7 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow8 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow9 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow10 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow11 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow12 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow13 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow14 wwl vdd vdd 0 vdd vdd 0 bitcell8t
xrow15 wwl vdd vdd 0 vdd vdd 0 bitcell8t
* the fifteen cells of the column, one access device at the cell's size on each line
xcolumnl1 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr1 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl2 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr2 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl3 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr3 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl4 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr4 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl5 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr5 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl6 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr6 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl7 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr7 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl8 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr8 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl9 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr9 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl10 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr10 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl11 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr11 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl12 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr12 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl13 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr13 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl14 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr14 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnl15 wbl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xcolumnr15 wblb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u

.ic v(xcell.q)={(1-data)*vdd} v(xcell.qb)={data*vdd} v(wbl)={vdd} v(wblb)={vdd}
.csparam logic_half={vdd/2}
.save v(wwl) v(xcell.q)

.control
* state kept across runs must exist before the first transient, in the const plot
let critical_max = -1
let critical = -1
let previous_width = -1
let failed_width = -1
foreach value 1 0
  alterparam data = $value
  let critical = -1
  let previous_width = -1
  let failed_width = -1
  foreach w 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 220 240 260 280 300 350 400 450 500 600 800
    alterparam width_ps = $w
    reset
    tran 5p 4n uic
    if length(time) < 2
      echo error: no transient at $w ps
      quit 1
    end
    let level = v(xcell.q)[length(time) - 1]
    let wwl_width = -1
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(wwl)=$&logic_half rise=1
    meas tran t_fall when v(wwl)=$&logic_half fall=1
    if t_rise > 0 and t_fall > t_rise
      let wwl_width = (t_fall - t_rise) * 1e12
    end

    * WRITTEN
    * Q must end on the written side of mid-supply
    let wrote = 0
    if $value = 1 and level > logic_half
      let wrote = 1
    end
    if $value = 0 and level < logic_half
      let wrote = 1
    end
    echo data $value width $w ps wwl_ps $&wwl_width wrote $&wrote
    if wrote = 1 and critical < 0
      if wwl_width < 0
        echo error: a write landed without a word-line pulse at $w ps
        quit 1
      end
      let critical = wwl_width
      let failed_width = previous_width
    end
    if wrote = 0 and critical > 0
      echo error: a longer pulse at $w ps failed after a shorter one wrote
      quit 1
    end
    let previous_width = wwl_width
  end
  if critical < 0
    echo error: no pulse up to 800 ps wrote $value
    quit 1
  end
  if $value = 1
    echo tcrit_write1_ps = $&critical
    echo fail_write1_ps = $&failed_width
  else
    echo tcrit_write0_ps = $&critical
    echo fail_write0_ps = $&failed_width
  end
  if critical > critical_max
    let critical_max = critical
  end
end
echo tcrit_ps = $&critical_max
quit 0
.endc
.end
