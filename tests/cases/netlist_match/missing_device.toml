reason = "Path to a device that does not exist"

[[size]]
path = "Xa/Xs/RI7"
w = 0.26
l = 0.01
