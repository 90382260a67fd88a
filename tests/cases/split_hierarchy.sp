* a top whose sense net reaches gates through its blocks' ports
.subckt lysbuf in en pad vdd vss
xin in sns out vdd vss input
xprot drv pad sns vdd vss protect
xmix1 sns bias1 vdd vss mixed
xmix2 sns bias2 vdd vss mixed
xmn drv sns vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends lysbuf

.subckt input inp inn out vdd vss
xm1 out inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xm2 out2 inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xm3 out3 inn tailp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2
.ends input

.subckt protect drv pad sns vdd vss
xrsense pad sns vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xclamp sns vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends protect

* a port that reaches a gate, a drain and, through a block of its own, another gate
.subckt mixed a bias vdd vss params: w=1
xg1 d a vss vss sky130_fd_pr__nfet_01v8 w={w} l=1
xd1 a bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xnest a vdd vss nested
.ends mixed

.subckt nested g vdd vss
xg2 vss g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends nested
