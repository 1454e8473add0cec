# ngspice step callback

`rc.cir` is an RC step response written for `Spice.NgspiceSliverBeforeTheStop`. With a step callback installed through `ngSpice_Init_Sync`, ngspice 45 aims the step before the stop 1.1 delmin short of it and then takes that sliver alone. The session ends that step a few rounding errors short of the stop instead, because the nand3_1 capacitor bench at tt_025C_1v40 and a 50 ps maximum step rejected the sliver down to "timestep too small". The test runs the deck through libngspice directly, with a callback that changes nothing, and fails once a build of ngspice no longer leaves the sliver.
