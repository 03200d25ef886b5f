* top of the area case
.subckt top a b vdd vss
x1 a b vdd vss leaf mult=3
x2 a b vdd vss leaf
x3 a vss decap m=2
.ends top
