* Two transistors and a diode
.subckt made_nfet d g s b mult=1
.param l=1 w=1
Mmain d g s b made_nmos l={l} w={w}
.model made_nmos nmos level=54 version=4.5
.ends made_nfet

.subckt made_pfet d g s b mult=1
Mmain d g s b made_pmos
.model made_pmos pmos level=54 version=4.5
.ends made_pfet

.model made_diode d is=1e-15
