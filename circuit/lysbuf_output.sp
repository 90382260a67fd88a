.subckt lysbuf_output gp gn cp cn drv rdy enb vdd vss

* OUTPUT DEVICES
* lvt, because an MPo of pfet_01v8 and the floating PMOS do not fit in 1.62 V at ss_cold;
* gm/ID 11 at 100 uA, wide enough to carry 200 uA with 0.1 V across it at ss_hot
xmpo drv gp vps vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 18 at 100 uA; L = 0.3 keeps the quiescent current from following drv
xmno drv gn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 ad=34.8 as=34.8 pd=240.58 ps=240.58

* SUPPLY SWITCH
* MPo leaks about 0.06 uA/um at ff_hot with its gate at vdd, so its source is cut while asleep;
* 200 um drops about 10 mV at 200 uA
xmps vps enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 ad=58 as=58 pd=400.58 ps=400.58

* MILLER CAPACITORS
* 5 pF in all, in 0.83 pF pieces of one size, crossover near 3 MHz at tt. Most of it returns to cn.
* cp follows vdd, so its share draws s Ccp vdd into the integrating node and sets the supply rejection
* at 100 kHz. One piece on cp gives 42 dB at ss_cold, against 33 dB with equal halves; ground ripple
* gains what vdd ripple loses. With four pieces on cn the gain margin by double injection is 10 dB at ff_cold.
xccp cp drv sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2 m=1
xccn cn drv sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2 m=5

* POWER-DOWN PULLS
* both gates let go on the ready edge, with MPo's supply switch
xmpu gp rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lysbuf_output
