* a linear follower with a current switch and an adder beside its loop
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
cw sns vss 50f
* 1 mS switch from a 10 kOhm tail with its gate at 0.5 V: 118.18 uA into 1 kOhm
rtail vdd xin_tailp 10k
vbias vsw vss 0.5
xsw xin_swd vsw xin_tailp xin_tailp sky130_fd_pr__pfet_01v8_lvt
rswd xin_swd vss 1k
* the adder copies the switch current through a 1 kOhm diode stand-in
xadd xin_addp xin_swd vss vss sky130_fd_pr__nfet_01v8
radd vdd xin_addp 1k
xcopy cp xin_addp vdd vdd sky130_fd_pr__pfet_01v8
rcp cp vss 1k
.ends lysbuf
