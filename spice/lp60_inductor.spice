.subckt lp60_inductor p n l=100p
* A drawn spiral's metal loss (about 2.5 mohm per pH, a Q of about 150 on its own) sits in
* series, and the rest of the loss to a Q of 12 at 60 GHz sits across the whole, so the
* inductor drops almost no DC.
L1 p mid {l}
R1 mid n {2.5e9*l}
R2 p n {1/(1/(12*3.7699e11*l*(1+1/150.8^2)) - 1/(2.5e9*l*(1+150.8^2)))}
.ends lp60_inductor
