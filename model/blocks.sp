* model_check block runs: R_j, row capacitance, gain, bandwidth and input noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/slice.spice
.include $ROOT/benches/drive.spice
.include $ROOT/circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TERAHERTZ BENCH MODEL
ithz row 0 dc 0 ac 1

* VCM PROBE
* A current into the amplifier's own vcm reads its transfer to out, the noise gain. The
* probe sits behind the channel's vcm isolation, which holds the shared line's 1 MHz
* transfer to out far below it.
ivcm 0 xdut.xchannel.vcm_local dc 0 ac 0

* IMAGING MODE
vrst rst_in 0 0
vinj inj_in 0 0

.control
save out row xdut.vcm xdut.xchannel.vcm_local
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

* NOISE GAIN
alter ithz acmag=0
alter ivcm acmag=1
ac lin 1 1meg 1meg
let noise_gain = abs(v(out)/v(xdut.xchannel.vcm_local))
print noise_gain
alter ivcm acmag=0
alter ithz acmag=1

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

* DETECTOR CURVATURE
* The selected detector's I''/(2 I') from the row voltage at three sink currents around
* its bias. The mirror holds the row current, so the sink moves the detector's current alone.
* Reset is held, because at these tolerances inm on the gigaohm DC element does not converge.
alter vrst dc=$SIGNOFF_VDD
option reltol=1e-6 vntol=1e-10
dc ithz -1u 1u 1u
let slope = (v(row)[0] - v(row)[2])/2u
let bend = (v(row)[0] - 2*v(row)[1] + v(row)[2])/1e-12
let curvature_apw = -bend/(2*slope*slope)
print curvature_apw
option reltol=1e-3 vntol=1e-6
alter vrst dc=0

* INJECTOR
* Its DC sink from the row's shift with the injector held on, over R_j
alter vinj dc=$SIGNOFF_VDD
op
let inj_row_v = v(row)
print inj_row_v
.endc
