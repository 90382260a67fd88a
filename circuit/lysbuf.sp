.subckt lysbuf in en pad vdd vss

xbias en enb vbp vbpc vbn vbnc vsw vdd vss lysbuf_bias
xin in sns pa na gp gn cp cn vbp vbpc vbnc vsw en enb vdd vss lysbuf_input
xab pa na gp gn vbp vbn enb vdd vss lysbuf_classab
xout gp gn cp cn drv en enb vdd vss lysbuf_output
xprot drv pad sns vdd vss lysbuf_protect

* WIRE LOADS
* estimates until the macro is drawn
cwgp gp vss 20f
cwgn gn vss 20f
cwcp cp vss 15f
cwcn cn vss 15f
cwdrv drv vss 40f
cwsns sns vss 20f
cwbias vbp vss 30f
.ends lysbuf
