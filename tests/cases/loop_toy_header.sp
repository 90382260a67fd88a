* linear stand-in for the kit's transistor, 1 pF of gate and 1 mS
.param vdd=1.8
.subckt sky130_fd_pr__nfet_01v8 d g s b
cg g s 1p
gm d s g s 1m
.ends
