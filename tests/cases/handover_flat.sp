* flat extraction of the input stage around the handover
.subckt lysbuf in en pad vdd vss
X0 xin_tailp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X1 cn in xin_tailp xin_tailp sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X2 xin_cn1 sns xin_tailp xin_tailp sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X3 xin_swd vsw xin_tailp xin_tailp sky130_fd_pr__pfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X4 xin_tailp vsw xin_swd xin_tailp sky130_fd_pr__pfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=1
X5 xin_swd xin_swd vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 xin_tailn xin_swd vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X7 xin_swd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.856 pd=13.38 as=1.856 ps=13.38 w=6.4 l=2
X8 cp in xin_tailn vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X9 xin_cp1 sns xin_tailn vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X10 xin_addp xin_swd vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X11 vss xin_swd xin_addp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X12 xin_addp xin_addp vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
X13 xin_cp1 xin_addp vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
X14 cp xin_addp vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
X15 vdd xin_addp cp vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
X16 xin_cn1 na vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=3
X17 cn na vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=3
X18 cp xin_vbpr vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
X19 xin_cp1 xin_vbpr vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=4
X20 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=3
X21 pad sns vss sky130_fd_pr__res_high_po_1p41 l=7.47
Cw1 xin_addp vss 1.2e-14
Cw2 cp xin_addp 2e-14
.ends lysbuf
