lysbuf wake-up from enable, in at 0.25 of VDD, pad released from VDD/2
.include $ROOT/circuit/lysbuf.sp
.include $ROOT/bench/wake_fixture.sp

.save v(en) v(vins) v(in) v(pad) v(xdut.enb)
.control
set num_threads=1
alterparam pad_share = 0.5
reset
tran 5n 22u
write wake_l0.25_p0.5.raw v(en) v(vins) v(in) v(pad) v(xdut.enb)
.endc
.end
