** two leaf cells with known sizes
.subckt leaf a b vdd vss mult=1
M1 a b vdd vdd pmos_lvt w=0 l=20n nfin=4 m={mult}
N2 a b vss vss nmos_lvt w=0 l=20n nfin=2 m={mult}
R1 a b {4k*rscale} m={mult}
Cwire1 a vss {cwire*cscale*mult}
.ends
.subckt decap a vss
C1 a vss {(2*10f - cwire)*cscale}
.ends
