* linear stand-ins for the kit's transistors, 1 pF of gate and 1 mS
.param vdd=1.8
.subckt sky130_fd_pr__nfet_01v8 d g s b
cg g s 1p
gm d s g s 1m
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
cg g s 1p
gm s d s g 1m
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
cg g s 1p
gm s d s g 1m
.ends
