lysbuf pad pulse, enabled and powered down
.include $ROOT/circuit/lysbuf.sp
.param enable=1

vdd vdd 0 {vdd}
vin vins 0 {vdd/2}
rin vins in 10k
ven ens 0 {enable*vdd}
ren ens en 1k
xdut in en pad vdd 0 lysbuf

* PULSE
* Based at VDD/2, where the enabled pad rests, so the buffer drives no current before the pulse.
* The open-circuit level of VDD + 4 V still lifts the pad 3 V while the clamps conduct.
vesd source 0 pulse({vdd/2} {vdd+4} 100n 10n 10n 100n 1)
resd source pad 50

.save v(vdd) v(pad) v(xdut.drv) v(xdut.sns)
.control
set num_threads=1
alterparam enable = 1
reset
tran 0.1n 400n
write esd_on.raw v(vdd) v(pad) v(xdut.drv) v(xdut.sns)
destroy all
alterparam enable = 0
reset
tran 0.1n 400n
write esd_off.raw v(vdd) v(pad) v(xdut.drv) v(xdut.sns)
.endc
.end
