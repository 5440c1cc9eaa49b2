reason = "A device written over continuation rows"

[[size]]
path = "Xb/Xt/RI3"
w = 0.65
l = 0.02
