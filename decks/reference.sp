* opcorner reference slew bench {driver} at {corner}
{models}
.temp {temperature}
.options {options}
{subcircuits}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* Driver under test with four copies of itself as load
vin in vgnd pulse(0 0 0 1p 1p 1n 2n)
{bench}

* Chain of drivers from a straight edge, each loaded by the next; the driver waveform is taken
* from {shape_node}
vchain chain0 vgnd pulse(0 0 0 1p 1p 1n 2n)
{chain}

.save v(in) v(out) v({shape_node})
.end
