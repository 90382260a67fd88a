lysbuf supply rejection
.include $ROOT/circuit/lysbuf.sp

vdd vdd 0 dc {vdd} ac 1
vin vins 0 {vdd/2}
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
ac dec 20 1k 10meg
meas ac supply_gain_db find vdb(pad) at=100k
let psrr_db = -supply_gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
