* untrimmed test-mode output of the 32 pixels with the vdd rail's resistance written in
* The rail's array is defined ahead of the mismatch deck, so that its array subcircuit
* is the one that the deck instantiates. ngspice keeps the first of two definitions.
.include array_rail.spice

.control
save vdd xdut.vdd_channel3
.endc

.include array_mismatch.sp

.control
* The far channel's supply exists only in the rail's array, so a deck that fell back to
* the plain array stops here. The mismatch deck ends on its linearized waveforms, so the
* transient's own plot comes back first.
setplot previous
let rail_drop = v(vdd) - v(xdut.vdd_channel3)
meas tran far_drop avg rail_drop from=0.1u to=2.5u
let far_drop_mv = 1000*far_drop
print far_drop_mv
.endc
