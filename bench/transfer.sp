lysbuf transfer curve into 10 kOhm
.include $ROOT/circuit/lysbuf.sp
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vin vins 0 0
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
* 20 mV steps keep the sweep near 100 points, because every DC point of the sign-off runs
* starts with gmin stepping.
dc vin 0 $&vdd 20m
write transfer.raw v(in) v(pad)
let transfer_points = length(v(pad))
echo "transfer_points = $&transfer_points"
.endc
.end
