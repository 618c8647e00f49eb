* bias lines settling after a supply ramp
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RESET HELD
vrst rst_in 0 {vdd}
vinj inj_in 0 0
.csparam supply={vdd}

.control
save xdut.vcm xdut.vbp xdut.vbc

* SUPPLY AND REFERENCE RAMP
* Both come up together in 10 us. The reference alone would pull its node far below vss.
let supply_ramp = vector(4)
let supply_ramp[2] = 10u
let supply_ramp[3] = supply
let reference_ramp = vector(4)
let reference_ramp[2] = 10u
let reference_ramp[3] = 10u
alter @vsupply[pwl] = supply_ramp
alter @iref[pwl] = reference_ramp

tran 0.5u 2.5m 0 0.5u
meas tran vcm_final avg v(xdut.vcm) from=2.4m to=2.5m
meas tran vbp_final avg v(xdut.vbp) from=2.4m to=2.5m
let vcm_error = abs(v(xdut.vcm) - vcm_final)
let vbp_error = abs(v(xdut.vbp) - vbp_final)
meas tran vcm_settled when vcm_error=100u fall=last
meas tran vbp_settled when vbp_error=100u fall=last
let vcm_settle_us = 1e6*vcm_settled
let vbp_settle_us = 1e6*vbp_settled
let powerup_us = vcm_settle_us
if vbp_settle_us > vcm_settle_us
  let powerup_us = vbp_settle_us
end
print vcm_final vbp_final vcm_settle_us vbp_settle_us powerup_us
if powerup_us > 2000
  echo "ERROR: the bias lines have not settled 0.5 ms before the end of the run"
end
.endc
