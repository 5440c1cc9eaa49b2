reason = "Terminal just past the last node"

[[node]]
subckt = "single_block"
instance = "RI8"
terminal = 2
node = "ri8_open"
reason = "drawn with one end unconnected"
