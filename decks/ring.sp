* opcorner ring bench {cell} at {corner}
{models}
.temp {temperature}
.options {options}
{subcircuits}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* Each stage drives the next through the ring pin; the other inputs sit at the pin's side state
{ring}
.ic {initial}

.save {saved}
.end
