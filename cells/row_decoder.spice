.subckt row_decoder pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15 vdd vss

* NOR2 OF ACTIVE-LOW PREDECODE
* The row select settles while CLK is low, so the series PMOS are long: 0.9/0.25 um
* rises into two NAND2 inputs (word-line drivers) and 3 um of wire, about 8 fF, in
* about 0.3 ns at ss, and a row with one input high leaks 0.6 nA at ff against 5 nA
* at 1.2/0.13 um.
.subckt row_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=0.90u l=0.25u
xpb y b m vdd sg13_lv_pmos w=0.90u l=0.25u
xna y a vss vss sg13_lv_nmos w=0.30u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.30u l=0.13u
.ends row_nor2

* ROWS
* Row r = 4 A[5:4] + A[3:2]: pa from A[3:2], pb from A[5:4]
xr0 pa0 pb0 rs0 vdd vss row_nor2
xr1 pa1 pb0 rs1 vdd vss row_nor2
xr2 pa2 pb0 rs2 vdd vss row_nor2
xr3 pa3 pb0 rs3 vdd vss row_nor2
xr4 pa0 pb1 rs4 vdd vss row_nor2
xr5 pa1 pb1 rs5 vdd vss row_nor2
xr6 pa2 pb1 rs6 vdd vss row_nor2
xr7 pa3 pb1 rs7 vdd vss row_nor2
xr8 pa0 pb2 rs8 vdd vss row_nor2
xr9 pa1 pb2 rs9 vdd vss row_nor2
xr10 pa2 pb2 rs10 vdd vss row_nor2
xr11 pa3 pb2 rs11 vdd vss row_nor2
xr12 pa0 pb3 rs12 vdd vss row_nor2
xr13 pa1 pb3 rs13 vdd vss row_nor2
xr14 pa2 pb3 rs14 vdd vss row_nor2
xr15 pa3 pb3 rs15 vdd vss row_nor2
.ends row_decoder
