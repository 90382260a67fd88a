lysbuf distortion, 1 Vpp at 100 kHz about mid-supply
.include $ROOT/circuit/lysbuf.sp

vdd vdd 0 {vdd}
vin vins 0 sin({vdd/2} 0.5 100k)
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save v(pad)
.control
set num_threads=1
tran 25n 30u
write thd.raw v(pad)
.endc
.end
