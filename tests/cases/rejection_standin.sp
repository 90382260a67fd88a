* stand-in for the macro with known supply and ground paths to the pad (-40 dB and -20 dB)
.subckt lysbuf in en pad vdd vss
efollow follow 0 in 0 1
esupply supply follow vdd 0 0.01
eground pad supply vss 0 0.1
.ends lysbuf
