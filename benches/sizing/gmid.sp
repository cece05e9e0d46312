* sg13_lv gm/ID sweep, NMOS and PMOS at L = 0.13 um and 0.5 um

* DEVICES
xn013 dn013 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn050 dn050 gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xp013 dp013 gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp050 dp050 gp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* BIAS
vdd vdd 0 {vdd}
vgn gn 0 0
vgp vdd gp 0
vdn013 dn013 0 {vdd/2}
vdn050 dn050 0 {vdd/2}
vdp013 vdd dp013 {vdd/2}
vdp050 vdd dp050 {vdd/2}

.csparam supply={vdd}

.control
save vdn013#branch vdn050#branch vdp013#branch vdp050#branch
dc vgn 0 $&supply 5m
let in013 = abs(vdn013#branch)
let in050 = abs(vdn050#branch)
wrdata gmid_nmos.txt in013 in050
dc vgp 0 $&supply 5m
let ip013 = abs(vdp013#branch)
let ip050 = abs(vdp050#branch)
wrdata gmid_pmos.txt ip013 ip050
let idn = dc1.in013[length(dc1.in013) - 1]
let idp = ip013[length(ip013) - 1]
print idn idp
.endc
.end
