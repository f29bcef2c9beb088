* Inner library
.lib inner
.include sub/second.spice
.endl inner
