* a linear follower whose amplifier also answers to the common level of its inputs
.subckt lysbuf in en pad vdd vss
xp1 d1 in vss vss sky130_fd_pr__nfet_01v8
xp2 d2 sns vss vss sky130_fd_pr__nfet_01v8
r1 d1 vss 99.9k
r2 d2 vss 100k
c1 d1 vss 159.155p
c2 d2 vss 159.155p
eamp drv vss d2 d1 10
rprot drv pad 300
rsense pad sns 2k
xclamp sns vss vss vss sky130_fd_pr__nfet_01v8
cw sns vss 50f
.ends lysbuf
