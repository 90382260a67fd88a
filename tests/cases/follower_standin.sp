* stand-in for the macro: a linear follower with 10 kOhm at its pin and 1 kOhm at its output
.subckt lysbuf in en pad vdd vss
rpin in vss 10k
efollow drive vss in vss 1
rout drive pad 1k
.ends lysbuf
