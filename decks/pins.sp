* opcorner pin bench {cell} at {corner}
{models}
.temp {temperature}
.options {options}
{subcircuits}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* Truth table: one copy with every input from its own source
{truth_sources}
{truth_copy}

* Pin capacitance: each driver loads four copies of the pin, or a capacitor that the search alters
vcap drive vgnd pulse(0 0 0 1p 1p 1n 2n)
{pin_benches}

.save {saved}
.end
