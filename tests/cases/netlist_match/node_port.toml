reason = "New node that is a port"

[[node]]
subckt = "single_block"
instance = "RI9"
terminal = 0
node = "A"
reason = "drawn with one end unconnected"
