* inv_2 A copy spread by hand: inv_2 into 1, 4 and 8 separate copies and into bracketing capacitors
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 trtol=1

* s_ref and the copy load of the pins job at tt_025C_1v80; edges of the configured driver
* waveform (signoff's [models] waveform) whose 20-80% time is s_ref, held 1 ns apart
.param sref=83.9521351519p load=14.3457285975f
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vdrive drive vgnd pwl(0 0 50.0000p 0.0000 53.2406p 0.0360 58.1014p 0.0900 65.3548p 0.1800 78.3725p
+ 0.3600 90.5967p 0.5400 102.9117p 0.7200 115.8101p 0.9000 129.8116p 1.0800 144.6896p 1.2600
+ 162.3280p 1.4400 196.1187p 1.6200 224.8387p 1.7100 263.7589p 1.7640 289.7085p 1.8000 1529.4171p
+ 1.8000 1532.6576p 1.7640 1537.5184p 1.7100 1544.7719p 1.6200 1557.7895p 1.4400 1570.0138p 1.2600
+ 1582.3287p 1.0800 1595.2271p 0.9000 1609.2287p 0.7200 1624.1067p 0.5400 1641.7450p 0.3600
+ 1675.5358p 0.1800 1704.2558p 0.0900 1743.1760p 0.0360 1769.1256p 0.0000)

* 1 copy, each loaded, and per edge two lumped capacitors of 1 times the bracket
.param r1lo=3.75f r1hi=3.8f f1lo=3.2f f1hi=3.3f
xd1 drive vgnd vgnd vpwr vpwr p1 sky130_fd_sc_hd__inv_2
xc1_1 p1 vgnd vgnd vpwr vpwr q1_1 sky130_fd_sc_hd__inv_2
cq1_1 q1_1 vgnd {load}
xl1rlo drive vgnd vgnd vpwr vpwr l1rlo sky130_fd_sc_hd__inv_2
cl1rlo l1rlo vgnd {1*r1lo}
xl1rhi drive vgnd vgnd vpwr vpwr l1rhi sky130_fd_sc_hd__inv_2
cl1rhi l1rhi vgnd {1*r1hi}
xl1flo drive vgnd vgnd vpwr vpwr l1flo sky130_fd_sc_hd__inv_2
cl1flo l1flo vgnd {1*f1lo}
xl1fhi drive vgnd vgnd vpwr vpwr l1fhi sky130_fd_sc_hd__inv_2
cl1fhi l1fhi vgnd {1*f1hi}

* 4 copies, each loaded, and per edge two lumped capacitors of 4 times the bracket
.param r4lo=3.8f r4hi=3.85f f4lo=3.2f f4hi=3.3f
xd4 drive vgnd vgnd vpwr vpwr p4 sky130_fd_sc_hd__inv_2
xc4_1 p4 vgnd vgnd vpwr vpwr q4_1 sky130_fd_sc_hd__inv_2
cq4_1 q4_1 vgnd {load}
xc4_2 p4 vgnd vgnd vpwr vpwr q4_2 sky130_fd_sc_hd__inv_2
cq4_2 q4_2 vgnd {load}
xc4_3 p4 vgnd vgnd vpwr vpwr q4_3 sky130_fd_sc_hd__inv_2
cq4_3 q4_3 vgnd {load}
xc4_4 p4 vgnd vgnd vpwr vpwr q4_4 sky130_fd_sc_hd__inv_2
cq4_4 q4_4 vgnd {load}
xl4rlo drive vgnd vgnd vpwr vpwr l4rlo sky130_fd_sc_hd__inv_2
cl4rlo l4rlo vgnd {4*r4lo}
xl4rhi drive vgnd vgnd vpwr vpwr l4rhi sky130_fd_sc_hd__inv_2
cl4rhi l4rhi vgnd {4*r4hi}
xl4flo drive vgnd vgnd vpwr vpwr l4flo sky130_fd_sc_hd__inv_2
cl4flo l4flo vgnd {4*f4lo}
xl4fhi drive vgnd vgnd vpwr vpwr l4fhi sky130_fd_sc_hd__inv_2
cl4fhi l4fhi vgnd {4*f4hi}

* 8 copies, each loaded, and per edge two lumped capacitors of 8 times the bracket
.param r8lo=3.85f r8hi=3.9f f8lo=3.25f f8hi=3.3f
xd8 drive vgnd vgnd vpwr vpwr p8 sky130_fd_sc_hd__inv_2
xc8_1 p8 vgnd vgnd vpwr vpwr q8_1 sky130_fd_sc_hd__inv_2
cq8_1 q8_1 vgnd {load}
xc8_2 p8 vgnd vgnd vpwr vpwr q8_2 sky130_fd_sc_hd__inv_2
cq8_2 q8_2 vgnd {load}
xc8_3 p8 vgnd vgnd vpwr vpwr q8_3 sky130_fd_sc_hd__inv_2
cq8_3 q8_3 vgnd {load}
xc8_4 p8 vgnd vgnd vpwr vpwr q8_4 sky130_fd_sc_hd__inv_2
cq8_4 q8_4 vgnd {load}
xc8_5 p8 vgnd vgnd vpwr vpwr q8_5 sky130_fd_sc_hd__inv_2
cq8_5 q8_5 vgnd {load}
xc8_6 p8 vgnd vgnd vpwr vpwr q8_6 sky130_fd_sc_hd__inv_2
cq8_6 q8_6 vgnd {load}
xc8_7 p8 vgnd vgnd vpwr vpwr q8_7 sky130_fd_sc_hd__inv_2
cq8_7 q8_7 vgnd {load}
xc8_8 p8 vgnd vgnd vpwr vpwr q8_8 sky130_fd_sc_hd__inv_2
cq8_8 q8_8 vgnd {load}
xl8rlo drive vgnd vgnd vpwr vpwr l8rlo sky130_fd_sc_hd__inv_2
cl8rlo l8rlo vgnd {8*r8lo}
xl8rhi drive vgnd vgnd vpwr vpwr l8rhi sky130_fd_sc_hd__inv_2
cl8rhi l8rhi vgnd {8*r8hi}
xl8flo drive vgnd vgnd vpwr vpwr l8flo sky130_fd_sc_hd__inv_2
cl8flo l8flo vgnd {8*f8lo}
xl8fhi drive vgnd vgnd vpwr vpwr l8fhi sky130_fd_sc_hd__inv_2
cl8fhi l8fhi vgnd {8*f8hi}

.tran 0.5p 2800p 0 0.5p

* 50% delays from the driver's input; the pin rises while the input falls
.meas tran d1r trig v(drive) val=0.9 fall=1 targ v(p1) val=0.9 rise=1
.meas tran d1rlo trig v(drive) val=0.9 fall=1 targ v(l1rlo) val=0.9 rise=1
.meas tran d1rhi trig v(drive) val=0.9 fall=1 targ v(l1rhi) val=0.9 rise=1
.meas tran d1f trig v(drive) val=0.9 rise=1 targ v(p1) val=0.9 fall=1
.meas tran d1flo trig v(drive) val=0.9 rise=1 targ v(l1flo) val=0.9 fall=1
.meas tran d1fhi trig v(drive) val=0.9 rise=1 targ v(l1fhi) val=0.9 fall=1
.meas tran d4r trig v(drive) val=0.9 fall=1 targ v(p4) val=0.9 rise=1
.meas tran d4rlo trig v(drive) val=0.9 fall=1 targ v(l4rlo) val=0.9 rise=1
.meas tran d4rhi trig v(drive) val=0.9 fall=1 targ v(l4rhi) val=0.9 rise=1
.meas tran d4f trig v(drive) val=0.9 rise=1 targ v(p4) val=0.9 fall=1
.meas tran d4flo trig v(drive) val=0.9 rise=1 targ v(l4flo) val=0.9 fall=1
.meas tran d4fhi trig v(drive) val=0.9 rise=1 targ v(l4fhi) val=0.9 fall=1
.meas tran d8r trig v(drive) val=0.9 fall=1 targ v(p8) val=0.9 rise=1
.meas tran d8rlo trig v(drive) val=0.9 fall=1 targ v(l8rlo) val=0.9 rise=1
.meas tran d8rhi trig v(drive) val=0.9 fall=1 targ v(l8rhi) val=0.9 rise=1
.meas tran d8f trig v(drive) val=0.9 rise=1 targ v(p8) val=0.9 fall=1
.meas tran d8flo trig v(drive) val=0.9 rise=1 targ v(l8flo) val=0.9 fall=1
.meas tran d8fhi trig v(drive) val=0.9 rise=1 targ v(l8fhi) val=0.9 fall=1

* Per-copy capacitance by linear interpolation between the brackets, in fF
.meas tran c1r param='1e15*(r1lo + (d1r - d1rlo) * (r1hi - r1lo) / (d1rhi - d1rlo))'
.meas tran c1f param='1e15*(f1lo + (d1f - d1flo) * (f1hi - f1lo) / (d1fhi - d1flo))'
.meas tran c4r param='1e15*(r4lo + (d4r - d4rlo) * (r4hi - r4lo) / (d4rhi - d4rlo))'
.meas tran c4f param='1e15*(f4lo + (d4f - d4flo) * (f4hi - f4lo) / (d4fhi - d4flo))'
.meas tran c8r param='1e15*(r8lo + (d8r - d8rlo) * (r8hi - r8lo) / (d8rhi - d8rlo))'
.meas tran c8f param='1e15*(f8lo + (d8f - d8flo) * (f8hi - f8lo) / (d8fhi - d8flo))'

* Copy spread (C1 - C8) / C4 in percent
.meas tran spread_r param='100 * (c1r - c8r) / c4r'
.meas tran spread_f param='100 * (c1f - c8f) / c4f'
.end
