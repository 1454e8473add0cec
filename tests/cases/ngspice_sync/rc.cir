* ngspice step callback: RC step response, stopped at 7.84186222 ns
v1 in 0 pwl(0 0 1n 0 1.1n 1.8)
r1 in out 1k
c1 out 0 1p
.save v(out)
.end
