lysbuf ready detector, rdyb held at VDD/2
.include $ROOT/circuit/lysbuf.sp

vdd vdd 0 {vdd}
vin vins 0 {vdd/2}
rin vins in 10k
ven ens 0 pwl(0 0 1u 0 1.01u {vdd})
ren ens en 1k
xdut in en pad vdd 0 lysbuf
rl pad mid 10k
vmid mid 0 {vdd/2}

* DETECTOR HELD
* rdy low until 15 us, as before the release, then high, as after it
vhold xdut.xbias.rdyb 0 {vdd/2}
vrdy xdut.rdy 0 pwl(0 0 15u 0 15.01u {vdd})

.save @m.xdut.xbias.xmrn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmrk.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xmrw1.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
tran 10n 30u
let down = abs(@m.xdut.xbias.xmrn.msky130_fd_pr__nfet_01v8[id])
let copy = abs(@m.xdut.xbias.xmrk.msky130_fd_pr__pfet_01v8[id])
let keeper = abs(@m.xdut.xbias.xmrw1.msky130_fd_pr__pfet_01v8[id])
meas tran down_release find down at=14u
meas tran copy_release find copy at=14u
meas tran keeper_release find keeper at=14u
meas tran down_hold find down at=29u
meas tran keeper_hold find keeper at=29u
let release_ratio = down_release / (copy_release + keeper_release)
let hold_ratio = down_hold / keeper_hold
echo "release_ratio = $&release_ratio"
echo "hold_ratio = $&hold_ratio"
.endc
.end
