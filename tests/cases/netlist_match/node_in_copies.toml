reason = "An end left open in a shared subckt that is also copied"

[[size]]
path = "Xa/Xs/RI1"
w = 0.26
l = 0.01

[[node]]
subckt = "short_block"
instance = "RI2"
terminal = 0
node = "ri2_open"
reason = "drawn with one end unconnected"
