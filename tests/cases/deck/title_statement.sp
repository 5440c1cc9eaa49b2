.include "models.spice"
r1 in out {r}
.end
