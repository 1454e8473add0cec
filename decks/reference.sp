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

.save v(in) v(out)
.end
