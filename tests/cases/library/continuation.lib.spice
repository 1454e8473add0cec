* Library whose parameter file begins with a continuation line
.lib tt
.include "continuation.spice"
.include "devices.spice"
.endl tt
