lysbuf settling, 1 V step about mid-supply
.include $ROOT/circuit/lysbuf.sp

vdd vdd 0 {vdd}
vin vins 0 pwl(0 {vdd/2-0.5} 4u {vdd/2-0.5} 4.01u {vdd/2+0.5} 8u {vdd/2+0.5} 8.01u {vdd/2-0.5})
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save v(in) v(pad)
.control
set num_threads=1
tran 2n 12u
write settle.raw v(in) v(pad)
.endc
.end
