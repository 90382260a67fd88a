lysbuf powered-down supply current and pad leakage
.include $ROOT/circuit/lysbuf.sp

vdd vdd 0 {vdd}
vin vins 0 {vdd/2}
rin vins in 10k
ren 0 en 1k
xdut in en pad vdd 0 lysbuf

* PAD DRIVE
vpad drive 0 pwl(0 0.15 10u 0.15 10.1u {vdd-0.15})
vprobe drive pad 0

.save i(vdd) i(vprobe)
.control
set num_threads=1
tran 10n 20u
meas tran idd_low find i(vdd) at=9.9u
meas tran idd_high find i(vdd) at=19.9u
meas tran pad_low find i(vprobe) at=9.9u
meas tran pad_high find i(vprobe) at=19.9u
let idd_off_ua = max(abs(idd_low), abs(idd_high))*1e6
let pad_leak_ua = max(abs(pad_low), abs(pad_high))*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "pad_leak_ua = $&pad_leak_ua"
.endc
.end
