lysbuf start-up on a supply ramp, enable tied high
.include $ROOT/circuit/lysbuf.sp
.param ramp_us=1
.csparam ramp_us={ramp_us}

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vin vins 0 {0.3*vdd}
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
* returns to the middle of the ramping supply
rl pad mid 10k
bmid mid 0 v = v(vdd)/2
cl pad 0 20p

.save v(vdd) v(in) v(pad)
.control
set num_threads=1
let stop = (ramp_us + 40)*1e-6
tran 10n $&stop
write startup.raw v(vdd) v(in) v(pad)
.endc
.end
