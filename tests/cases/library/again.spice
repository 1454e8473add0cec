* A second definition of made_nfet
.subckt made_nfet d g s b
Mmain d g s b made_nmos
.ends made_nfet
