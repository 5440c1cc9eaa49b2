* rc corner library
.lib tt
.include "tt/rcnet.spice"
.endl tt

.lib ff
.inc 'ff/rcnet.spice'
.endl ff
