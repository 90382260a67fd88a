lysbuf wake-up from enable
.include $ROOT/circuit/lysbuf.sp
.include $ROOT/bench/wake_fixture.sp

.save v(en) v(vins) v(in) v(pad) v(xdut.enb) v(xdut.xin.tailn)
.control
set num_threads=1

* FIRST WAKE
foreach level 0.25 0.75
  foreach start 0 0.5 1
    alterparam level = $level
    alterparam pad_share = $start
    alterparam tfall = 1
    reset
    tran 5n 22u
    write wake_l{$level}_p{$start}.raw v(en) v(vins) v(in) v(pad) v(xdut.enb) v(xdut.xin.tailn)
    destroy all
  end
end

* WAKE AFTER SLEEP
foreach level 0.25 0.75
  foreach pause 1u 20u
    alterparam level = $level
    alterparam pad_share = 0.5
    alterparam tfall = 22u
    alterparam sleep = $pause
    reset
    let stop = 22u + $pause + 20u
    tran 5n $&stop
    write wake_l{$level}_s{$pause}.raw v(en) v(vins) v(in) v(pad) v(xdut.enb) v(xdut.xin.tailn)
    destroy all
  end
end
.endc
.end
