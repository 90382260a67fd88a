RC step and AC response for the raw reader test
v1 in 0 dc 1 ac 1
r1 in out 1k
c1 out 0 1n ic=0

.control
set num_threads=1
set rndseed=1
tran 5n 20u 0 5n uic
write rc_tran.raw time v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw time v(in) v(out)
ac dec 10 1k 10meg
write rc_ac_ascii.raw frequency v(out)
set filetype=binary
write rc_ac.raw frequency v(out)
setplot tran1
write rc_both.raw time v(out)
set appendwrite
setplot ac1
write rc_both.raw frequency v(out)
.endc
.end
