lysbuf distortion at 100 kHz
.include $ROOT/circuit/lysbuf.sp
* center: the sine's centre as a fraction of VDD; ret = 0 returns the load to VDD/2, ret = 1 to the
* sine's centre
.param center=0.5 vpp=1 ret=0

vdd vdd 0 {vdd}
vin vins 0 sin({center*vdd} {vpp/2} 100k)
* 1 mOhm for the direct drive, then 10 kOhm for the second run
rin vins in 1m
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
write thd_direct.raw v(pad) v(in)
alter rin 10k
tran 25n 30u
write thd_source.raw v(pad) v(in)
.endc
.end
