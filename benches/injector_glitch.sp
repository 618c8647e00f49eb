* injector steering glitch on a model row
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* BIAS
vsupply vdd 0 {vdd}
iref iref 0 10u
vota ibias_ota 0 0.5
vfb ibias_fb 0 0.5
xbias iref start vbp vbc vcm vdd 0 bias
xlegs iref ibias_ota ibias_fb ibias_inj vdd 0 legs
vstart start 0 0

* INJECTOR ON A MODEL ROW
* R_j at its 5.2 kOhm limit and the row's 4.1 pF, returned to a source at the row's operating voltage.
.param row_v=0.55 rj=5.2k crow=4.1p
xinj row inj ibias_inj vdd 0 injector
rrow row row_source {rj}
crow row 0 {crow}
vrow row_source 0 {row_v}

* IDEAL SQUARE
* The same row model driven by an ideal 100 nA square with the same edges. The difference
* between the two rows is the glitch.
iideal ideal 0 dc 0 pwl(0 0 1u 0 1.0001u 100n 2u 100n 2.0001u 0)
rideal ideal ideal_source {rj}
cideal ideal 0 {crow}
videal ideal_source 0 {row_v}

* GATE DRIVE
* The inj line reaches the injector through the same kit buffer as in the slice.
vinj inj_in 0 dc 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
xbinj inj inj_in vdd 0 sg13g2_buf_2

* The square's own step is 0.5 mV on a 0.55 V node, below the default tolerances.
.options reltol=1e-6 vntol=1e-9
.csparam row_ohm={rj}

.control
save row ideal
tran 0.01n 2.6u 0 0.5n
* The ideal square is scaled to the injector's own settled step, so that only the edge's
* charge is left in the difference.
meas tran row_low avg v(row) from=0.8u to=0.99u
meas tran row_high avg v(row) from=1.8u to=1.99u
meas tran ideal_low avg v(ideal) from=0.8u to=0.99u
meas tran ideal_high avg v(ideal) from=1.8u to=1.99u
let scale = (row_high - row_low)/(ideal_high - ideal_low)
let excess = v(row) - row_low - scale*(v(ideal) - ideal_low)
meas tran rise_area integ excess from=0.99u to=1.5u
meas tran fall_area integ excess from=1.99u to=2.5u
meas tran rise_peak max excess from=0.99u to=1.5u
meas tran rise_trough min excess from=0.99u to=1.5u
meas tran fall_peak max excess from=1.99u to=2.5u
meas tran fall_trough min excess from=1.99u to=2.5u
let rise_fc = 1e15*rise_area/row_ohm
let fall_fc = 1e15*fall_area/row_ohm
let rise_uv = 1e6*abs(rise_peak)
if abs(rise_trough) > abs(rise_peak)
  let rise_uv = 1e6*abs(rise_trough)
end
let fall_uv = 1e6*abs(fall_peak)
if abs(fall_trough) > abs(fall_peak)
  let fall_uv = 1e6*abs(fall_trough)
end
let glitch_fc = abs(rise_fc)
if abs(fall_fc) > glitch_fc
  let glitch_fc = abs(fall_fc)
end
let glitch_uv = rise_uv
if fall_uv > rise_uv
  let glitch_uv = fall_uv
end
* The gate edges couple a spike of about 50 ps onto the row, which nothing downstream can
* follow, so the residue 1 ns after each edge is printed beside the peak.
meas tran rise_residue find excess at=1.001u
meas tran fall_residue find excess at=2.001u
let rise_after_uv = 1e6*rise_residue
let fall_after_uv = 1e6*fall_residue
let step_na = 100*scale
print step_na rise_fc fall_fc rise_uv fall_uv rise_after_uv fall_after_uv glitch_fc glitch_uv
.endc
