* fast-start switch opening step
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* IMAGING MODE
vrst rst_in 0 0
vinj inj_in 0 0
.csparam supply={vdd}

.control
save xdut.vbp xdut.vbc xdut.vcm xdut.xchannel.vcm_local xdut.xchannel.xota.bias_filtered start

* OPENING STEP
* The run starts with start high and the switches closed. start falls through its kit
* buffer at 2 us, and each filter node is read 20 ns either side of the edge, well inside
* the fastest filter's 1 us time constant.
compose start_edge values 0 $&supply 2u $&supply 2.001u 0
alter @vstart[pwl] = start_edge
tran 1n 2.2u 0 1n
meas tran start_fall when v(start)=$&supply/2 fall=1
let before = start_fall - 20n
let after = start_fall + 20n
meas tran vbp_before find v(xdut.vbp) at=$&before
meas tran vbp_after find v(xdut.vbp) at=$&after
meas tran vbc_before find v(xdut.vbc) at=$&before
meas tran vbc_after find v(xdut.vbc) at=$&after
meas tran vcm_before find v(xdut.vcm) at=$&before
meas tran vcm_after find v(xdut.vcm) at=$&after
meas tran local_vcm_before find v(xdut.xchannel.vcm_local) at=$&before
meas tran local_vcm_after find v(xdut.xchannel.vcm_local) at=$&after
meas tran ota_before find v(xdut.xchannel.xota.bias_filtered) at=$&before
meas tran ota_after find v(xdut.xchannel.xota.bias_filtered) at=$&after
let vbp_step_uv = 1e6*(vbp_after - vbp_before)
let vbc_step_uv = 1e6*(vbc_after - vbc_before)
let vcm_step_uv = 1e6*(vcm_after - vcm_before)
let local_vcm_step_uv = 1e6*(local_vcm_after - local_vcm_before)
let ota_step_uv = 1e6*(ota_after - ota_before)
print vbp_step_uv vbc_step_uv vcm_step_uv local_vcm_step_uv ota_step_uv
.endc
