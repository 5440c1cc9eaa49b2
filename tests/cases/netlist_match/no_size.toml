reason = "Device with no W and L"

[[size]]
path = "Xone/Xdiode"
w = 0.26
l = 0.01
