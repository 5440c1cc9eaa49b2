reason = "Path through an instance that does not exist"

[[size]]
path = "Xa/Xs/RI1"
w = 0.26
l = 0.01

[[size]]
path = "Xa/Xq/RI1"
w = 0.26
l = 0.01
