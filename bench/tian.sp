lysbuf loop gain by double injection at the sense node
.include $ROOT/circuit/lysbuf_bias.sp
.include $ROOT/circuit/lysbuf_input.sp
.include $ROOT/circuit/lysbuf_classab.sp
.include $ROOT/circuit/lysbuf_output.sp
.include $ROOT/circuit/lysbuf_protect.sp
.param level=0.5

* COPY OF THE TOP
* sns is split: the protect side keeps sns, the amplifier's inverting input becomes snsx,
* and the probe sits between them
.subckt lysbuf_probed in en pad vdd vss
xbias en enb vbp vbpc vbn vbnc vsw vdd vss lysbuf_bias
xin in snsx pa na gp gn cp cn vbp vbpc vbnc vsw en enb vdd vss lysbuf_input
xab pa na gp gn vbp vbn enb vdd vss lysbuf_classab
xout gp gn cp cn drv en enb vdd vss lysbuf_output
xprot drv pad sns vdd vss lysbuf_protect
vprobe snsx sns dc 0 ac 1
iprobe 0 snsx dc 0 ac 0
.ends lysbuf_probed

vdd vdd 0 {vdd}
vin vins 0 dc {level*vdd} ac 0
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd 0 lysbuf_probed

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.control
set num_threads=1
save v(in) v(xdut.sns) v(xdut.snsx) i(v.xdut.vprobe)

* VOLTAGE INJECTION
ac dec 40 1k 1g
let tv = -v(xdut.sns)/v(xdut.snsx)
let freq = frequency
let tv_copy = tv

* CURRENT INJECTION
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 40 1k 1g
* iprobe pushes 1 A into snsx; vprobe carries the part that flows into the return side, toward sns
let ti = i(v.xdut.vprobe)/(1 - i(v.xdut.vprobe))
let tian = (ac1.tv_copy*ti - 1)/(ac1.tv_copy + ti + 2)

* CLOSED-LOOP FORMULA OF THE LOOP BENCH
alter @i.xdut.iprobe[acmag] = 0
alter @v.xdut.vprobe[acmag] = 0
alter vin acmag = 1
ac dec 40 1k 1g
let bench = v(xdut.sns)/(v(in) - v(xdut.sns))

let tian_db = db(ac2.tian)
let tian_deg = 180/pi*cph(ac2.tian)
let bench_db = db(bench)
let bench_deg = 180/pi*cph(bench)
* compared up to 30 MHz, where the loop gain is still above -20 dB
let band = frequency le 30e6
let gap_db = vecmax(abs(tian_db - bench_db)*band)
let gap_deg = vecmax(abs(tian_deg - bench_deg)*band)
meas ac tian_crossover_hz when tian_db=0 fall=1
meas ac tian_phase find tian_deg at=tian_crossover_hz
meas ac bench_crossover_hz when bench_db=0 fall=1
meas ac bench_phase find bench_deg at=bench_crossover_hz
meas ac tian_phase180_hz when tian_deg=-180 fall=1
meas ac tian_gain180 find tian_db at=tian_phase180_hz
meas ac bench_phase180_hz when bench_deg=-180 fall=1
meas ac bench_gain180 find bench_db at=bench_phase180_hz
let tian_gain_margin_db = -tian_gain180
let bench_gain_margin_db = -bench_gain180
let tian_margin_deg = 180 + tian_phase
let bench_margin_deg = 180 + bench_phase
let tian_crossover_mhz = tian_crossover_hz/1e6
let bench_crossover_mhz = bench_crossover_hz/1e6
echo "tian_margin_deg = $&tian_margin_deg"
echo "bench_margin_deg = $&bench_margin_deg"
echo "tian_crossover_mhz = $&tian_crossover_mhz"
echo "bench_crossover_mhz = $&bench_crossover_mhz"
echo "tian_gain_margin_db = $&tian_gain_margin_db"
echo "bench_gain_margin_db = $&bench_gain_margin_db"
echo "gap_db = $&gap_db"
echo "gap_deg = $&gap_deg"
.endc
.end
