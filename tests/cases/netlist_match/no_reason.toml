[[size]]
path = "Xa/Xs/RI1"
w = 0.26
l = 0.01
