lysbuf distortion at 100 kHz
.include $ROOT/circuit/lysbuf.sp
* center: the sine's centre as a fraction of VDD; rsource = 0 drives the pin directly;
* ret = 0 returns the load to VDD/2, ret = 1 to the sine's centre
.param center=0.5 vpp=1 rsource=10k ret=0

vdd vdd 0 {vdd}
vin vins 0 sin({center*vdd} {vpp/2} 100k)
rin vins in {max(rsource, 1e-3)}
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {ret ? center*vdd : vdd/2}
cl pad 0 20p

.save v(pad) v(in)
.control
set num_threads=1
tran 25n 30u
write thd.raw v(pad) v(in)
.endc
.end
