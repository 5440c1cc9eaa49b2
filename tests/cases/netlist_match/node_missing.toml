reason = "Node row on an instance that does not exist"

[[node]]
subckt = "single_block"
instance = "RI7"
terminal = 0
node = "ri7_open"
reason = "drawn with one end unconnected"
