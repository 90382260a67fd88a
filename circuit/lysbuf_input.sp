.subckt lysbuf_input inp inn pa na gp gn cp cn vbp vbpc vbnc vsw en enbi enb vdd vss

* PMOS PAIR
* two PMOS units, 10 uA tail, gm/ID 10
xmpt tailp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58
* 256 um2 a device for offset; W/L 64 gives the NMOS pair's gm/ID and keeps 50 mV of VSD at 0.15 V
* and ff_hot; own well at the tail
xmp1 cn inp tailp tailp sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58
xmp2 cn1 inn tailp tailp sky130_fd_pr__pfet_01v8_lvt w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58

* CURRENT SWITCH
* takes the tail once the input nears vsw and hands it to the NMOS pair
xmsw swd vsw tailp tailp sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* Five 2/2 units in the diode and four in the tail, so the NMOS pair runs at 0.8 of the switch current.
* Its gm then sits a little above the PMOS pair's, by what the input capacitance adds above the handover.
xmn3 swd swd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn4 tailn swd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Floor of about 0.5 uA, so tailn never floats below the handover. A stranded tail discharges
* through the pair's gate capacitance into the in pin after every fall through the handover.
xmpf swd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38

* NMOS PAIR
* 128 um2 a device for matching; W/L 32 keeps it in weak inversion (gm/ID 24 at 4 uA), so its gm
* barely rises as the handover halves its current
xmn1 cp inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmn2 cp1 inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* CONSTANT OUTPUT-BRANCH CURRENT
* half the NMOS tail, floor included, is returned to each folding node, so the summing branches carry
* 10 uA whichever pair conducts.
* Its mismatch reaches the NMOS pair's end of the span alone, as gain error, so it is regular VT at L = 4
* with 384 um2 a device and a low gm.
xmn9 addp swd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp9 addp addp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=384.58 ps=384.58
xmp10 cp1 addp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmp11 cp addp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58

* TOP SOURCE BIAS
* The top sources are pfet_01v8 for matching, so they take a gate of their own. The sink copies the
* cascode reference diode (5 uA), and its mismatch moves both top sources alike.
xmbpr vbpr vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=4 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmdpr vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* START-UP PULLS
* vbpr and addp are diode nodes that drift to vdd in a long sleep, and their 5 to 10 uA would take
* about 1 us to pull 8 pF back. While the bias starts (en high, enb still high) two weak sinks pull
* them down near their running level, and the diodes take them the rest of the way once enb falls.
xmsu1 vbpr enb startn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsu2 addp enb startn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsu3 startn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUMMING FOLDED CASCODE
* two units of xmdpr, 10 uA, 512 um2; pfet_01v8 has half the lvt's threshold mismatch, and L = 4 lowers gm
xmp3 cp1 vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
xmp4 cp vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
* gm/ID 15 at 10 uA; weak inversion, because MPo leaves the top little room at ff_hot
xmp5 pa vbpc cp1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmp6 gp vbpc cp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* gm/ID 16 at 10 uA
xmn7 na vbnc cn1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn8 gn vbnc cn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 288 um2 for matching, L = 3 for a lower gm at 10 to 16 uA; the mirror biases itself at na
xmn5 cn1 na vss vss sky130_fd_pr__nfet_01v8 w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmn6 cn na vss vss sky130_fd_pr__nfet_01v8 w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58

* POWER-DOWN PULLS
* Ccp and Ccn couple a tester's pad edges into cp and cn while asleep. The pulls must hold them
* within 0.3 V of the rails against about 1.7 mA through Ccn from a 2 ns edge, so they are wide. L = 0.25, because
* at 0.15 a pfet_01v8 leaks about 0.13 uA/um into cp at ff_hot.
* Both sides let go as en rises, so the folded cascode has settled before the ready edge starts
* the output stage. The NMOS side on enb left the stage half released at that edge and kicked the pad.
xmucp cp en vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmdcn cn enbi vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmucp1 cp1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdcn1 cn1 enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmupa pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tailn goes up, not down: at vss an in pin above the threshold would turn the pair on from cp
xmutn tailn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdna na enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the tail leaks about 0.2 uA at ff_hot with vbp at vdd, and the switch mirror would copy it into both pairs
xmdsw swd enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lysbuf_input
