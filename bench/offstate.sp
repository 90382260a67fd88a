lysbuf powered-down supply current, pad leakage and tester edges
.include $ROOT/circuit/lysbuf.sp
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vin vins 0 {vdd/2}
rin vins in 10k
ren 0 en 1k
xdut in en pad vdd 0 lysbuf

* TESTER
* 2 ns edges, each level held 40 us, because the sleeping nodes relax for about 10 us after an edge;
* the breakpoints of the edges hold the time step down where it matters
vpad drive 0 pwl(0 0.15 40u 0.15 40.002u {vdd-0.15} 80u {vdd-0.15} 80.002u 0.15 120u 0.15)
vprobe drive pad 0

.save i(vdd) i(vprobe) v(xdut.cp) v(xdut.cn) v(xdut.gp) v(xdut.gn)
.control
set num_threads=1
tran 20n 120u

* SETTLED LEVELS
* averaged over the last 5 us of each level, because a single point carries the integrator's ripple
meas tran idd_low avg i(vdd) from=34.9u to=39.9u
meas tran idd_high avg i(vdd) from=74.9u to=79.9u
meas tran idd_return avg i(vdd) from=114.9u to=119.9u
meas tran pad_low avg i(vprobe) from=34.9u to=39.9u
meas tran pad_high avg i(vprobe) from=74.9u to=79.9u
meas tran pad_return avg i(vprobe) from=114.9u to=119.9u
let idd_off_ua = max(max(abs(idd_low), abs(idd_high)), abs(idd_return))*1e6
let pad_leak_ua = max(max(abs(pad_low), abs(pad_high)), abs(pad_return))*1e6

* EDGES
let above_p = max(vecmax(v(xdut.cp)), vecmax(v(xdut.gp)))
let above_n = max(vecmax(v(xdut.cn)), vecmax(v(xdut.gn)))
let below_p = min(vecmin(v(xdut.cp)), vecmin(v(xdut.gp)))
let below_n = min(vecmin(v(xdut.cn)), vecmin(v(xdut.gn)))
let edge_excursion_v = max(max(above_p, above_n) - vdd, -min(below_p, below_n))
let idd_peak_ma = vecmax(abs(i(vdd)))*1e3

echo "idd_off_ua = $&idd_off_ua"
echo "pad_leak_ua = $&pad_leak_ua"
echo "edge_excursion_v = $&edge_excursion_v"
echo "idd_peak_ma = $&idd_peak_ma"
.endc
.end
