.subckt lp60_inductor p n l=100p
L1 p mid {l}
R1 mid n {3.7699e11*l/12}
.ends lp60_inductor
