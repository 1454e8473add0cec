* Library that defines made_nfet in two files
.lib tt
.include "devices.spice"
.include "again.spice"
.endl tt
