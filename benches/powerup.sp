* bias lines settling after a supply ramp
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RESET HELD
vrst rst_in 0 {vdd}
vinj inj_in 0 0

* CONTROLLER TIMING
* rst_n is released 2 us after the ramp ends, and start stays high for 128 clocks of
* 4 MHz after that.
.param release=12u
.csparam supply={vdd}
.csparam release={release}
.csparam start_end={release + 32u}

.control
save xdut.vcm xdut.vbp xdut.xchannel.vcm_local vdd

* SUPPLY, REFERENCE AND START RAMPS
* All three come up together in 10 us. The reference alone would pull its node far below vss.
let start_fall = start_end + 1n
compose supply_ramp values 0 0 10u $&supply
compose reference_ramp values 0 0 10u 10u
compose start_ramp values 0 0 10u $&supply $&start_end $&supply $&start_fall 0
alter @vsupply[pwl] = supply_ramp
alter @iref[pwl] = reference_ramp
alter @vstart[pwl] = start_ramp

tran 0.5u 1m 0 0.5u

* SETTLING TIMES
* vbp is taken against vdd, because the row mirror's source follows vdd, and vdd itself
* drops by a few tenths of a mV as the amplifier's bias comes up.
meas tran vcm_final avg v(xdut.vcm) from=0.9m to=1m
let vbp_gate = v(vdd) - v(xdut.vbp)
meas tran vbp_final avg vbp_gate from=0.9m to=1m
meas tran local_vcm_final avg v(xdut.xchannel.vcm_local) from=0.9m to=1m
let vcm_error = abs(v(xdut.vcm) - vcm_final)
let vbp_error = abs(vbp_gate - vbp_final)
let local_vcm_error = abs(v(xdut.xchannel.vcm_local) - local_vcm_final)
meas tran vcm_settled when vcm_error=100u fall=last
meas tran vbp_settled when vbp_error=100u fall=last
meas tran local_vcm_settled when local_vcm_error=100u fall=last
let vcm_settle_us = 1e6*vcm_settled
let vbp_settle_us = 1e6*vbp_settled
let local_vcm_settle_us = 1e6*local_vcm_settled
let powerup_us = vcm_settle_us
if vbp_settle_us > powerup_us
  let powerup_us = vbp_settle_us
end
if local_vcm_settle_us > powerup_us
  let powerup_us = local_vcm_settle_us
end
let release_us = powerup_us - 1e6*release
print vcm_final vbp_final local_vcm_final vcm_settle_us vbp_settle_us local_vcm_settle_us powerup_us release_us
if powerup_us > 800
  echo "ERROR: the bias lines have not settled 0.2 ms before the end of the run"
end
.endc
