reason = "Two devices on one path and one on another"

[[size]]
path = "Xa/Xs/RI1"
w = 0.26
l = 0.01

[[size]]
path = "Xa/Xs/RI2"
w = 0.3
l = 0.02

[[size]]
path = "Xb/Xs/RI1"
w = 0.4
l = 0.01
