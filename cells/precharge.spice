.subckt precharge pcb wbl wblb rbl vdd

* PRECHARGE, ON WHILE CLK IS LOW
* About 25 fF a line (16 junctions and 38 um of wire). The whole low phase, at
* least 4 ns, is there to restore a line, and 0.3 um does it from 0 V in about
* 1 ns at ss. pcb carries 48 of these gates, so their width is most of the
* energy that the precharge clock takes each cycle.
xpw wbl pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpwb wblb pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpr rbl pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* CROSS-COUPLED KEEPER
* Holds the high line at VDD while its partner falls, in a write and in a
* half-selected column. Kept at 0.3 um so it never fights a write driver.
xkw wbl wblb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xkwb wblb wbl vdd vdd sg13_lv_pmos w=0.30u l=0.13u
.ends precharge
