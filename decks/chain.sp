* opcorner chain bench at {corner}
{models}
.temp {temperature}
.options {options}
{subcircuits}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* One source per chain on its first stage. Side inputs sit on the rails, and every off-path or
* end copy drives four times its own cell's Cin_cell, as the fanout benches load their copies
{chains}

.save {saved}
.end
