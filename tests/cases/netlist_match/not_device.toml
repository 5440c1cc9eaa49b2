reason = "Path that ends at a subckt instance"

[[size]]
path = "Xa/Xs"
w = 0.26
l = 0.01
