reason = "One path twice"

[[size]]
path = "Xa/Xs/RI1"
w = 0.26
l = 0.01

[[size]]
path = "xa/xs/ri1"
w = 0.3
l = 0.01
