reason = "Small kit drawn with other sizes"

[[size]]
path = "Xa/Xs/RI1"
w = 0.26
l = 0.01

[[size]]
path = "Xone/RI8"
w = 1
l = 0.005

[[node]]
subckt = "single_block"
instance = "RI9"
terminal = 1
node = "ri9_open"
reason = "drawn with one end unconnected"
