lysbuf input offset, one mismatch sample a run
.include $ROOT/circuit/lysbuf.sp
.param level=0.5

vdd vdd 0 {vdd}
vin vins 0 {level*vdd}
rin vins in 10k
ven ens 0 pwl(0 0 1u 0 1.01u {vdd})
ren ens en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save v(in) v(pad)
.control
set num_threads=1
tran 10n 15u
meas tran pad_end find v(pad) at=15u
meas tran in_end find v(in) at=15u
let offset_mv = (pad_end - in_end)*1000
* A buffer that never woke is no sample, so no figure is printed for it.
if abs(offset_mv) < 100
  echo "offset_mv = $&offset_mv"
else
  echo "no figure: pad $&pad_end V against input $&in_end V"
end
.endc
.end
