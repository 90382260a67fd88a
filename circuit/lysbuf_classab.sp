.subckt lysbuf_classab pa na gp gn vbp vbn enb vdd vss

* FLOATING CLASS-AB PAIR
* gm/ID 14 and 20 at 5 uA each; L = 1 keeps the lvt leakage low while asleep
xmfp gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfn gp vabn gn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FLOATING CURRENT SOURCE
* copy of the class-AB pair, so pa and na sit where gp and gn sit
xmfp2 na vabp pa pa sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfn2 pa vabn na vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS STACK
* one twentieth of MPo, so MPo idles near 20 x 5 uA
xmdp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdp2 vabp vabp dp1 dp1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsk vabp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS STACK
xmsr vabn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmdn2 vabn vabn dn1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one twentieth of MNo
xmdn1 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* POWER-DOWN PULL
* vabn floats near 0.5 V on leakage while asleep, and MFN then carries 20 uA from the gp pull-up to the gn pull-down
xmpd vabn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lysbuf_classab
