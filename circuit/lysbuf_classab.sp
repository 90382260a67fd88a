.subckt lysbuf_classab pa na gp gn vbp vbn enbi enb rdy vdd vss

* FLOATING CLASS-AB PAIR
* gm/ID 14 and 20 at 5 uA each; L = 1 keeps the lvt leakage low while asleep
xmfp gn vabpo gp gp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfn gp vabno gn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FLOATING CURRENT SOURCE
* copy of the class-AB pair, so pa and na sit where gp and gn sit
xmfp2 na vabp pa pa sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfn2 pa vabn na vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS STACK
* one twentieth of MPo, so MPo idles near 20 x 5 uA
xmdp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp2 vabp vabp dp1 dp1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsk vabp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS STACK
xmsr vabn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmdn2 vabn vabn dn1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one twentieth of MNo
xmdn1 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POWER-DOWN PULL
* vabn floats near 0.5 V on leakage while asleep, so it is held at vss until en rises
xmpd vabn enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT PAIR GATES
* Both stacks and the copy run from en with the first stage, but the output pair's gates stay off until
* the ready edge. Biased while gp and gn are held at the rails, the pair conducts from one pull to the
* other and drags gp toward MPo's threshold before the release.
xmtp vabpo rdy vabp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn vabno enb vabn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop vabpo rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon vabno enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lysbuf_classab
