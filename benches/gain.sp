* row to output gain at 1 MHz, operating point and imaging dwell
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TERAHERTZ BENCH MODEL
ithz row 0 dc 0 ac 1

* IMAGING MODE
* Reset for 2 us, then a 1 ms dwell with no reset, as a long imaging frame.
vrst rst_in 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vinj inj_in 0 0

.control
save out row xdut.vcm
op
let offset_mv = 1000*(v(out) - v(xdut.vcm))
print offset_mv
if abs(offset_mv) > 50
  echo "ERROR: out is $&offset_mv mV from vcm at the operating point"
end
* The row bench of the drawn core prints each switch's V_DS.
let row_v = v(row)
print row_v

ac lin 1 10k 10k
let rj_kohm = abs(v(row))/1000
print rj_kohm

ac lin 1 1meg 1meg
let gain_db = db(abs(v(out)/v(row)))
print gain_db

tran 100n 1m
let abs_offset = 1000*abs(v(out) - v(xdut.vcm))
meas tran dwell_mv max abs_offset from=10u to=1m
if dwell_mv > 50
  echo "ERROR: out moved $&dwell_mv mV from vcm during the dwell"
end

* RESPONSE
* Written for the datasheet's plots and never printed.
ac dec 20 1k 1g
let gain_curve = db(abs(v(out)/v(row)))
let phase_curve = 180/pi*cph(v(out)/v(row))
set wr_vecnames
set wr_singlescale
wrdata gain_sweep.txt gain_curve phase_curve
.endc
