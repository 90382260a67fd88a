* flat extraction of the sense node
.subckt lysbuf in en pad vdd vss
X0 xin_cn1 sns xin_tailp xin_tailp sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X1 xin_cp1 sns xin_tailn vss sky130_fd_pr__nfet_01v8_lvt w=4
+ l=2
X2 sns vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35
X3 sns vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 pad sns vss sky130_fd_pr__res_high_po_1p41 l=7.47
X5 xin_cn1 SNS xin_tailp xin_tailp sky130_fd_pr__pfet_01v8_lvt w = 16 l = 2
X6 drv sns2 xout_vps vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X7 cp drv sky130_fd_pr__cap_mim_m3_1 l=20.2 w=20.2
M8 xin_cp1 sns xin_tailn vss nmos_lvt w=4u l=2u
M9 sns vss vss vss nmos w=2u l=0.15u
Cw1 sns vss 8.76e-14
Cw2 sns xin_cn1 1.53e-14
.ends lysbuf
