.subckt donq ref_in clk0 clk90
+ b0 b1 vdd vss
xbuf ref_in clk0 vdd vss refbuf
.ends donq
