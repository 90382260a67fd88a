.subckt lysbuf in en pad vdd vss

xbias en enbi rdy enb vbp vbpc vbn vbnc vsw vdd vss lysbuf_bias
xin in sns pa na gp gn cp cn vbp vbpc vbnc vsw en enbi enb rdy vdd vss lysbuf_input
xab pa na gp gn vbp vbn enbi enb rdy vdd vss lysbuf_classab
xout gp gn cp cn drv rdy enb vdd vss lysbuf_output
xprot drv pad sns vdd vss lysbuf_protect

.ends lysbuf
