* Library of made-up devices for the device-library tests
.lib tt
.param mc_switch=0
.include "parameters.spice"
.include "devices.spice"
.endl tt

.lib ss
.param corner_factor=2
.include "devices.spice"
.endl ss
