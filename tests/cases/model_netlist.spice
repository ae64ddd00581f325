* Test case for the model's netlist reader: each MDAC half of two 10 um Cs and two 10 um Cf units
.subckt sampler xp s1p s2p fp xn s1n s2n fn vss
X1 xp s1p cap_cmim l=10u w=10u
X2 xp s2p cap_cmim l=10u w=10u
X3 xp fp cap_cmim l=10u w=10u
X4 xp fp cap_cmim l=10u w=10u
Cw0 fp xp 1e-15
Cw1 xp vss 2.5e-15
Cw2 s1p vss 4e-15
X5 xn s1n cap_cmim l=10u w=10u
X6 xn s2n cap_cmim l=10u w=10u
X7 xn fn cap_cmim l=10u w=10u
X8 xn fn cap_cmim l=10u w=10u
Cw3 xn vss 3.5e-15
.ends sampler
