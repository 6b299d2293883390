.subckt lp60_wire p n len=10
L1 p mid {0.5p*len}
R1 mid n {3.7699e11*0.5p*len/20}
.ends lp60_wire
