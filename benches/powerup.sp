* bias lines settling after a supply ramp
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

ithz row 0 dc 0 ac 1

* RESET
* Held, but for 10 us from 100 us, while vcm still rises, to read how much of its movement
* reaches out through the amplifier's noise gain.
vrst rst_in 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 100.01u 0 110u 0 110.01u {vdd})
vinj inj_in 0 0
.csparam supply={vdd}

.control
save xdut.vcm xdut.vbp xdut.vbc out row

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
meas tran vcm_early find v(xdut.vcm) at=102u
meas tran vcm_late find v(xdut.vcm) at=106u
meas tran out_early find v(out) at=102u
meas tran out_late find v(out) at=106u
meas tran row_early find v(row) at=102u
meas tran row_late find v(row) at=106u
let vcm_delta = vcm_late - vcm_early
let row_delta = row_late - row_early
let out_delta = out_late - out_early
set vcm_delta = "$&vcm_delta"
set row_delta = "$&row_delta"
set out_delta = "$&out_delta"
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

* VCM TO OUT
* vbp is still settling at 100 us too, so the row drifts. Its share of out's movement is
* taken off with the row gain at the settled operating point.
alter vrst dc=0
op
ac lin 1 1meg 1meg
let row_gain = abs(v(out)/v(row))
let vcm_slope_mv_us = 1000*$vcm_delta/4
let row_slope_mv_us = 1000*$row_delta/4
let vcm_to_out = ($out_delta + row_gain*$row_delta)/$vcm_delta
print row_gain vcm_slope_mv_us row_slope_mv_us vcm_to_out
.endc
