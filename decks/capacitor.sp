* opcorner capacitor bench {cell} at {corner}
{models}
.temp {temperature}
.options {options}
{subcircuits}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* Sweep: every input from its own source, one copy per load
{sweep_sources}
{sweep_copies}

.save {saved}
.end
