reason = "Width just past its limit"

[[size]]
path = "Xa/Xs/RI1"
w = 0.0
l = 0.01
