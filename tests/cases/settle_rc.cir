RC stand-in for the settle bench
v1 in 0 pulse(0.4 1.4 1u 1n 1n 10u 20u)
r1 in pad 1k
c1 pad 0 200p

.control
set num_threads=1
set rndseed=1
tran 1n 21u 0 5n
write settle.raw time v(in) v(pad)
.endc
.end
