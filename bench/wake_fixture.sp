.param level=0.25 pad_share=0 tfall=1 sleep=1u

vdd vdd 0 {vdd}
vin vins 0 {level*vdd}
rin vins in 10k
ven ens 0 pwl(0 0 2u 0 2.01u {vdd} {tfall} {vdd} {tfall+10n} 0 {tfall+sleep} 0 {tfall+sleep+10n} {vdd})
ren ens en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

* TESTER
* holds the pad at pad_share of VDD through 50 Ohm while asleep and lets go as en rises
vhold hold 0 {pad_share*vdd}
vgrab grab 0 pwl(0 1 2u 1 2.01u 0)
shold pad hold grab 0 tester
.model tester sw vt=0.5 vh=0.1 ron=50 roff=1e12
