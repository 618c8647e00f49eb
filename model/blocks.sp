* model_check block runs: R_j, row capacitance, gain, bandwidth and input noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/slice.spice
.include $ROOT/benches/drive.spice
.include $ROOT/circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TERAHERTZ BENCH MODEL
ithz row 0 dc 0 ac 1

* IMAGING MODE
vrst rst_in 0 0
vinj inj_in 0 0

.control
save out row xdut.vcm
op
let offset_mv = 1000*(v(out) - v(xdut.vcm))
let vcm = v(xdut.vcm)
let row_v = v(row)
print offset_mv vcm row_v
if abs(offset_mv) > 50
  echo "ERROR: out is $&offset_mv mV from vcm at the operating point"
end

* ROW
* R_j below the RF shorts' corner, and the row capacitance from its admittance at 1 MHz.
* ithz sinks current from the row, so the admittance is -1/v(row).
ac lin 1 10k 10k
let rj_kohm = abs(v(row))/1000
print rj_kohm
ac lin 1 1meg 1meg
let row_pf = 1e12*imag(-1/v(row))/(2*pi*1meg)
let ac_gain_db = db(abs(v(out)/v(row)))
let row_gain = abs(v(out)/v(row))
print row_pf ac_gain_db
echo "$&row_gain" > noise_gain.txt

* GAIN CURVE
ac dec 40 100 1g
let gain = abs(v(out)/v(row))
set wr_singlescale
set wr_vecnames
wrdata gain_curve.txt gain

* INPUT NOISE
save all
noise v(out) ithz lin 1 1meg 1meg 1
print all > noise_shares.txt

* INJECTOR
* Its DC sink from the row's shift with the injector held on, over R_j
alter vinj dc=$SIGNOFF_VDD
op
let inj_row_v = v(row)
print inj_row_v
.endc
