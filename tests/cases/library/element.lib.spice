* Library with a circuit element outside any subcircuit
.lib tt
.include "devices.spice"
r1 a b 1k
.endl tt
