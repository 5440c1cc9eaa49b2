* No device models: the release tests drive PAD from a behavioural source
.lib tt
.endl tt
