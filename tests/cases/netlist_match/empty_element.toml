reason = "Path with an empty name"

[[size]]
path = "Xa//RI1"
w = 0.26
l = 0.01
