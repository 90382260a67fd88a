* top of the gate-area case
.subckt lysbuf in en pad vdd vss
x1 in pad en vdd vss stage
xm3 pad in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
xm4 pad en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
.ends lysbuf
