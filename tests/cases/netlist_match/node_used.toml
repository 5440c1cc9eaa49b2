reason = "New node that is already there"

[[node]]
subckt = "single_block"
instance = "RI8"
terminal = 1
node = "n2"
reason = "drawn with one end unconnected"
