reason = "Unknown key"

[[size]]
path = "Xa/Xs/RI1"
width = 0.26
w = 0.26
l = 0.01
