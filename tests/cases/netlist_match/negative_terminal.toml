reason = "Terminal just below zero"

[[node]]
subckt = "single_block"
instance = "RI8"
terminal = -1
node = "ri8_open"
reason = "drawn with one end unconnected"
