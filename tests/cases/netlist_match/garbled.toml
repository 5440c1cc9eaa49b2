reason = "Garbled"

[[size]
path = "Xa/Xs/RI1"
