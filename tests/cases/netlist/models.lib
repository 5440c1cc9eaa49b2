* Model library with one usable section

.lib tt
.option scale=1.0u
.include "devices.spice"
.endl tt

.lib ss
.include devices_missing.spice
.endl ss
