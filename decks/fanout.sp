* opcorner fanout bench {cell} at {corner}
{models}
.temp {temperature}
.options {options}
{subcircuits}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* Per input: m drivers from one source into k copies through the same pin, for every effort
* h = k/m; the copies' other inputs sit at the side state and each copy drives four times Cin_cell
{benches}

.save {saved}
.end
