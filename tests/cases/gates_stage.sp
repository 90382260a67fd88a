* a stage whose port order differs from the order of the nets that reach it
.subckt stage a y enable vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4
+ l=1 nf=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w = 1 l = 0.5 mult=3 ; three in parallel
xs y enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xr y vss sky130_fd_pr__res_high_po w=1 l=10
.ends stage
