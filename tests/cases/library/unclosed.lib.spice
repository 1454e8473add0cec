* Library whose subcircuit has no end
.lib tt
.subckt made_nfet d g s b
Mmain d g s b made_nmos
.endl tt
