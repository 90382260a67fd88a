.subckt lysbuf_bias en enbi rdy enb vbp vbpc vbn vbnc vsw vdd vss

* ENABLE INVERTERS
* L = 0.25 on the PMOS, because an off pfet_01v8 at 0.15 leaks about 0.2 uA/um at ff_hot
xmi1p enbi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n enbi en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p ena enbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n ena enbi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BETA MULTIPLIER
* weak-inversion pair, so I = n Vt ln(4) / Rb and the input pairs' gm follows 1/Rb
* PMOS unit, gm/ID 10 at 5 uA, 128 um2 for matching
xmb3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmb4 nref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* gm/ID 18 at 5 uA, weak inversion
xmb1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four units, K = 4
xmb2a vbp nref nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2b vbp nref nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2c vbp nref nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2d vbp nref nr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 11.7 kOhm for 5 uA at tt
xrb nr vss vss sky130_fd_pr__res_high_po w=1 l=35

* START-UP
* sux is held low while asleep, so every wake starts from the same state
* Weak pull-up, four 0.42/8 in series, about 0.5 uA at ff_hot. It fights xms2 for as long as the buffer runs,
* and a single 0.42/8 draws 2.2 uA at ff_hot.
xms1a sux enbi su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1b su1 enbi su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1c su2 enbi su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1d su3 enbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* overrides the pull-up once nref is up
xms2 sux nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* injects into both diodes
xms3 vbp sux nref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 sux enbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NMOS REFERENCE
xmbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* NMOS unit, gm/ID 10 at 5 uA
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODE BIASES
xmbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* strong inversion, one cascode VGS plus the summing mirror's saturation voltage and margin
xmdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=4 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* a quarter unit, so the top sources keep about 0.25 V
xmdpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CURRENT-SWITCH REFERENCE
* vsw sits one NMOS pair VGS plus about 0.15 V above ground, inside the overlap of both pairs
xmbs vsw vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* about 30 kOhm
xrsw vsw vswd vss sky130_fd_pr__res_high_po w=1 l=90
* NMOS pair's device type at 5 uA, so vsw follows its threshold; at 16/2 the handover sits
* where both pairs overlap at 1.62 V and ss_cold
xmds vswd vswd vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* POWER-DOWN PULLS
xmpd1 vbp ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 vbpc ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd1 nref enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 vbn enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd3 vbnc enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd4 vsw enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY
* enb is held high until vbn runs, so the output devices stay off while the reference starts
* and the pad does not jump toward a rail at enable. xmrn sinks twice what xmrp sources, both
* copies of the reference drawn as their mirrors' units, so the ratio holds over supply,
* temperature and process.
* keeper, holds rdyb up while no reference current flows
xmrw1 rdyb vss rw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrw2 rw1 vss rw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrw3 rw2 vss rw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrw4 rw3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrs rdyb ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a quarter of the reference, one unit of the mirror row
xmrp rdp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cut once rdy is up, so a running part stays released while supply and temperature move
xmrk rdyb rdy rdp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half of xmdn
xmrn rdyb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Delays the release by about 30 ns at tt. Released earlier, the pad moves 104 mV after the
* ready edge at ss_cold with in at 0.75 of VDD (schematic).
xmrc vdd rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1p rdy rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1n rdy rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2p enb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2n enb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lysbuf_bias
