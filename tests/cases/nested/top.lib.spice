* Two-level model library for the section expansion test
.lib tt
.param corner_factor=1
.include first.spice
.lib inner.lib.spice inner
.endl tt

.lib ss
.include other.spice
.endl ss
