lysbuf input capacitance
.include $ROOT/circuit/lysbuf.sp
.param level=0.5

vdd vdd 0 {vdd}
vin in 0 dc {level*vdd} ac 1
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save i(vin)
.control
set num_threads=1
ac lin 1 100k 100k
let input_cap_pf = abs(imag(i(vin)))/(2*pi*100e3)*1e12
echo "input_cap_pf = $&input_cap_pf"
.endc
.end
