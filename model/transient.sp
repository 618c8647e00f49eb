* model_check transient: the whole slice in test mode with the injector at 1 MHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/slice.spice
.include $ROOT/benches/drive.spice
.include $ROOT/circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

ithz row 0 dc 0

* TEST MODE
* Reset held at the operating point and released at 2 us, injector from 4 us,
* measured from 5 us over four periods, as the model's own run.
vrst rst_in 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u 0)
vinj inj_in 0 dc 0 pulse(0 {vdd} 4u 1n 1n 499n 1u)

.control
save out row inj xdut.vcm
tran 0.5n 9.2u 0 1n
meas tran out_held find v(out) at=1.99u
meas tran out_released find v(out) at=3.9u
let reset_step_mv = 1000*(out_released - out_held)
print reset_step_mv
set wr_singlescale
set wr_vecnames
wrdata transient.txt v(out) v(row) v(inj)
.endc
