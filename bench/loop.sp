lysbuf follower loop gain at the sense node
.include $ROOT/circuit/lysbuf.sp
.param level=0.5
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vin vins 0 dc {level*vdd} ac 1
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

* The pad is both output and pick-off, so T = v(sns)/(v(in) - v(sns)) in the closed loop, exact for the single loop.
.save v(in) v(pad) v(xdut.sns)
.control
set num_threads=1
ac dec 40 1k 10g
write loop.raw v(in) v(xdut.sns)
let loop = v(xdut.sns)/(v(in) - v(xdut.sns))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover_hz
meas ac phase180_hz when loop_deg=-180 fall=1
meas ac gain_at_180 find loop_db at=phase180_hz
meas ac dc_gain_db find loop_db at=1k
let phase_margin_deg = 180 + phase_at_crossover
let gain_margin_db = -gain_at_180
let crossover_mhz = crossover_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
echo "crossover_mhz = $&crossover_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"

* SPAN ENDS
let in_high = vdd - 0.15
set in_high = "$&in_high"
alter vin dc = 0.15
ac dec 10 1k 10k
let loop_low = v(xdut.sns)/(v(in) - v(xdut.sns))
meas ac dc_loop_gain_low_db find vdb(loop_low) at=1k
alter vin dc = $in_high
ac dec 10 1k 10k
let loop_high = v(xdut.sns)/(v(in) - v(xdut.sns))
meas ac dc_loop_gain_high_db find vdb(loop_high) at=1k
.endc
.end
