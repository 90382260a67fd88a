lysbuf supply and ground rejection
.include $ROOT/circuit/lysbuf.sp

* The macro's vss has its own source, so ripple can be put on it alone. Every other source,
* the load and the supply return to the bench ground, which stays quiet.
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
vin vins 0 {vdd/2}
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd vss lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save v(pad)
.control
set num_threads=1

* SUPPLY RIPPLE
ac dec 20 1k 10meg
meas ac supply_gain_db find vdb(pad) at=100k
let psrr_db = -supply_gain_db
echo "psrr_db = $&psrr_db"

* GROUND RIPPLE
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac dec 20 1k 10meg
meas ac ground_gain_db find vdb(pad) at=100k
let ground_rejection_db = -ground_gain_db
echo "ground_rejection_db = $&ground_rejection_db"
.endc
.end
