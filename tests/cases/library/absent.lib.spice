* Library that includes a file that is not there
.lib tt
.include "nothing_here.spice"
.endl tt
