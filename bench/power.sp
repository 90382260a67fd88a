lysbuf quiescent power, input at mid-supply
.include $ROOT/circuit/lysbuf.sp
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vin vins 0 {vdd/2}
rin vins in 10k
ven ens 0 pwl(0 0 1u 0 1.01u {vdd})
ren ens en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save v(pad) i(vdd)
.control
set num_threads=1
tran 10n 20u
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=19u to=20u
meas tran pad_v find v(pad) at=20u
let power_uw = power_w*1e6
* A buffer whose bias never started draws little power, so the figure is only printed once the pad follows the input.
if abs(pad_v - vdd/2) < 0.01
  echo "power_uw = $&power_uw"
else
  echo "no figure: pad at $&pad_v V, the buffer did not start"
end
.endc
.end
