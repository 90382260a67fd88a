lysbuf released while the supply moves across its range
.include $ROOT/circuit/lysbuf.sp

* SUPPLY
* up from 0 to 1.62 V with en tied to it, then to 1.98 V and back over 20 us each way,
* whatever the corner's own supply
vdd vdd 0 pwl(0 0 1u 1.62 10u 1.62 30u 1.98 40u 1.98 60u 1.62 70u 1.62)
ren vdd en 1k
vin vins 0 0.5
rin vins in 10k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
bmid mid 0 v = v(vdd)/2
cl pad 0 20p

.save v(in) v(pad)
.control
set num_threads=1
tran 10n 70u
let error = abs(v(pad) - v(in))
meas tran error_v max error from=10u to=70u
let error_mv = error_v * 1e3
echo "error_mv = $&error_mv"
.endc
.end
