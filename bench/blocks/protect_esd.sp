lysbuf_protect ESD testbench

.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}

* ESD PULSE
vesd source 0 pulse(0 {vdd+3.6} 10n 10n 10n 100n)
rsource source pad 50
xprot drv pad sns vdd 0 lysbuf_protect

* OUTPUT STAGE DRAINS
xout_up drv vdd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xout_down drv 0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* RESISTANCE AND CAPACITANCE
* The pad copy sits 50 mV above the other two ports, so each resistor carries a known drop.
xsmall drv_small pad_small sns_small vdd 0 lysbuf_protect
vdrv_small drv_small 0 {vdd/2} ac 0
vpad_small pad_small 0 {vdd/2+0.05}
vsns_small sns_small 0 {vdd/2} ac 0

* PAD LEAKAGE
xleak_low drv_low pad_low sns_low vdd 0 lysbuf_protect
vpad_low pad_low 0 0.15
xleak_high drv_high pad_high sns_high vdd 0 lysbuf_protect
vpad_high pad_high 0 {vdd-0.15}

.control
set num_threads=1

* RESISTORS AND LEAKAGE
op
let r_prot = 0.05 / i(vdrv_small)
let r_sense = 0.05 / i(vsns_small)
let leak_low = abs(i(vpad_low)) * 1e9
let leak_high = abs(i(vpad_high)) * 1e9
echo r_prot_ohm = $&r_prot
echo r_sense_ohm = $&r_sense
echo pad_leak_low_na = $&leak_low
echo pad_leak_high_na = $&leak_high

* PORT CAPACITANCE AT 1 MHZ
alter vdrv_small acmag = 1
ac lin 1 1meg 1meg
let c_drv = abs(imag(i(vdrv_small))) / (2 * pi * 1e6) * 1e15
echo drv_cap_ff = $&c_drv
alter vdrv_small acmag = 0
alter vsns_small acmag = 1
ac lin 1 1meg 1meg
let c_sns = abs(imag(i(vsns_small))) / (2 * pi * 1e6) * 1e15
echo sns_cap_ff = $&c_sns

* ESD PULSE
tran 0.1n 200n
let supply = v(vdd)[0]
let pad_rise = vecmax(v(pad)) - supply
let drain_rise = vecmax(v(drv)) - supply
let sense_rise = vecmax(v(sns)) - supply
let drain_ratio = drain_rise / pad_rise
let sense_ratio = sense_rise / pad_rise
echo pad_rise_v = $&pad_rise
echo drain_rise_v = $&drain_rise
echo sense_rise_v = $&sense_rise
echo drain_ratio = $&drain_ratio
echo sense_ratio = $&sense_ratio
.endc

.end
