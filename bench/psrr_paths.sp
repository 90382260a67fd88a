lysbuf supply rejection by path
.include $ROOT/circuit/lysbuf_bias.sp
.include $ROOT/circuit/lysbuf_input.sp
.include $ROOT/circuit/lysbuf_classab.sp
.include $ROOT/circuit/lysbuf_output.sp
.include $ROOT/circuit/lysbuf_protect.sp

* COPY OF THE TOP
* every block's vdd pin, wells included, is a port of its own
.subckt lysbuf_split in en pad vdd_bias vdd_input vdd_classab vdd_output vdd_protect vss
xbias en enbi rdy enb vbp vbpc vbn vbnc vsw vdd_bias vss lysbuf_bias
xin in sns pa na gp gn cp cn vbp vbpc vbnc vsw en enbi enb rdy vdd_input vss lysbuf_input
xab pa na gp gn vbp vbn enbi enb rdy vdd_classab vss lysbuf_classab
xout gp gn cp cn drv rdy enb vdd_output vss lysbuf_output
xprot drv pad sns vdd_protect vss lysbuf_protect
.ends lysbuf_split

* SUPPLIES
* The enable pull-up has its own source, so the six paths add up to the psrr bench's figure.
vbias vdd_bias 0 dc {vdd} ac 0
vinput vdd_input 0 dc {vdd} ac 0
vclassab vdd_classab 0 dc {vdd} ac 0
voutput vdd_output 0 dc {vdd} ac 0
vprotect vdd_protect 0 dc {vdd} ac 0
venable vdd_enable 0 dc {vdd} ac 0

vin vins 0 dc {vdd/2} ac 0
rin vins in 10k
ren vdd_enable en 1k
* ground ripple for comparison; the input and the load stay on the quiet ground
vground vss 0 dc 0 ac 0
xdut in en pad vdd_bias vdd_input vdd_classab vdd_output vdd_protect vss lysbuf_split

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

.save v(pad) v(in) v(xdut.sns) v(xdut.cp) v(xdut.cn)
.control
set num_threads=1

* ONE PATH AT A TIME
alter vbias acmag = 1
ac lin 1 100k 100k
let bias_db = db(v(pad))
let bias_deg = 180/pi*cph(v(pad))
alter vbias acmag = 0

alter vinput acmag = 1
ac lin 1 100k 100k
let input_db = db(v(pad))
let input_deg = 180/pi*cph(v(pad))
alter vinput acmag = 0

alter vclassab acmag = 1
ac lin 1 100k 100k
let classab_db = db(v(pad))
let classab_deg = 180/pi*cph(v(pad))
alter vclassab acmag = 0

alter voutput acmag = 1
ac lin 1 100k 100k
let output_db = db(v(pad))
let output_deg = 180/pi*cph(v(pad))
alter voutput acmag = 0

alter vprotect acmag = 1
ac lin 1 100k 100k
let protect_db = db(v(pad))
let protect_deg = 180/pi*cph(v(pad))
alter vprotect acmag = 0

alter venable acmag = 1
ac lin 1 100k 100k
let enable_db = db(v(pad))
let enable_deg = 180/pi*cph(v(pad))

* BIAS WITH THE BLOCKS IT FEEDS
* vbp and vbpc follow the bias block's vdd, so the bias path alone mostly measures them against
* wells that stand still; moved together, the front end shows what the lines really carry
alter venable acmag = 0
alter vbias acmag = 1
alter vinput acmag = 1
alter vclassab acmag = 1
ac lin 1 100k 100k
let front_db = db(v(pad))
let front_deg = 180/pi*cph(v(pad))

* ALL TOGETHER
alter voutput acmag = 1
alter vprotect acmag = 1
alter venable acmag = 1
ac lin 1 100k 100k
let total_db = db(v(pad))
let total_deg = 180/pi*cph(v(pad))
let psrr_db = -total_db
let paths = ac1.v(pad) + ac2.v(pad) + ac3.v(pad) + ac4.v(pad) + ac5.v(pad) + ac6.v(pad)
let sum_db = db(paths)
let sum_deg = 180/pi*cph(paths)
let ccp = @c.xdut.xout.xccp.c1[capacitance]
let ccn = @c.xdut.xout.xccn.c1[capacitance]
let folding = (ccp*v(xdut.cp) + ccn*v(xdut.cn))/(ccp + ccn)
let cp_db = db(v(xdut.cp))
let cn_db = db(v(xdut.cn))

* MILLER SHARE
* The Miller capacitors hold drv to the folding nodes, so their ripple, weighted by capacitance,
* reaches the pad divided by one plus the loop gain.
alter vbias acmag = 0
alter vinput acmag = 0
alter vclassab acmag = 0
alter voutput acmag = 0
alter vprotect acmag = 0
alter venable acmag = 0
alter vin acmag = 1
ac lin 1 100k 100k
let loop = v(xdut.sns)/(v(in) - v(xdut.sns))
let loop_db = db(loop)
let miller = ac8.folding/(1 + loop)
let miller_db = db(miller)
let miller_deg = 180/pi*cph(miller)
let ccp_pf = ac8.ccp*1e12
let ccn_pf = ac8.ccn*1e12

* GROUND
alter vin acmag = 0
alter vground acmag = 1
ac lin 1 100k 100k
let ground_db = db(v(pad))

echo "bias_db = $&ac1.bias_db"
echo "bias_deg = $&ac1.bias_deg"
echo "input_db = $&ac2.input_db"
echo "input_deg = $&ac2.input_deg"
echo "classab_db = $&ac3.classab_db"
echo "classab_deg = $&ac3.classab_deg"
echo "output_db = $&ac4.output_db"
echo "output_deg = $&ac4.output_deg"
echo "protect_db = $&ac5.protect_db"
echo "protect_deg = $&ac5.protect_deg"
echo "enable_db = $&ac6.enable_db"
echo "enable_deg = $&ac6.enable_deg"
echo "front_db = $&ac7.front_db"
echo "front_deg = $&ac7.front_deg"
echo "total_db = $&ac8.total_db"
echo "total_deg = $&ac8.total_deg"
echo "sum_db = $&ac8.sum_db"
echo "sum_deg = $&ac8.sum_deg"
echo "psrr_db = $&ac8.psrr_db"
echo "cp_db = $&ac8.cp_db"
echo "cn_db = $&ac8.cn_db"
echo "ccp_pf = $&ac9.ccp_pf"
echo "ccn_pf = $&ac9.ccn_pf"
echo "loop_db = $&ac9.loop_db"
echo "miller_db = $&ac9.miller_db"
echo "miller_deg = $&ac9.miller_deg"
echo "ground_db = $&ground_db"
.endc
.end
