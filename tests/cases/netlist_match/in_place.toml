reason = "A subckt used once"

[[size]]
path = "Xone/RI8"
w = 0.03
l = 0.005
