reason = "Size row with no length"

[[size]]
path = "Xa/Xs/RI1"
w = 0.26
