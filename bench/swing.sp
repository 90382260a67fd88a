lysbuf output swing and gain error into 10 kOhm
.include $ROOT/circuit/lysbuf.sp
.csparam vdd={vdd}

vdd vdd 0 {vdd}
* four points: 0, 0.15 V, VDD - 0.15 V and VDD, one a step of vctl
vctl ctl 0 0
bin vins 0 v = pwl(v(ctl), 0, 0, 1, 0.15, 2, {vdd-0.15}, 3, {vdd})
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
* Every DC point in the HSPICE compatibility mode of the sign-off runs starts with gmin
* stepping, so the bench takes only the four points that the figures need.
dc vctl 0 3 1

* END POINTS
meas dc pad_low find v(pad) at=0
meas dc pad_high find v(pad) at=3
let low_v = pad_low
let high_drop_v = vdd - pad_high

* GAIN ERROR
meas dc out_low find v(pad) at=1
meas dc out_high find v(pad) at=2
meas dc source_low find v(in) at=1
meas dc source_high find v(in) at=2
let gain_error_signed_pct = ((out_high - out_low)/(source_high - source_low) - 1)*100
let gain_error_pct = abs(gain_error_signed_pct)

echo "low_v = $&low_v"
echo "high_drop_v = $&high_drop_v"
echo "gain_error_pct = $&gain_error_pct"
echo "gain_error_signed_pct = $&gain_error_signed_pct"
.endc
.end
