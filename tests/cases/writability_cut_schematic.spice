* array_cut as the schematic gives it, the critical cell an instance of
* bitcell8t (tests/cases/writability_cell.spice), with a load cell beside it
.subckt array_cut wwl14 wwl15 rwl14 rwl15 wbl14 wbl15 wblb14 wblb15 rbl14 rbl15 vdd vss
xc15_15 wwl15 wbl15 wblb15
+ rwl15 rbl15 vdd vss bitcell8t
xc15_14 wwl15 wbl14 wblb14 rwl15 rbl14 vdd vss bitcell8t
xpgl14_14 wbl14 wwl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends array_cut
