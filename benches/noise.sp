* readout input noise at 1 MHz
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TERAHERTZ BENCH MODEL
ithz row 0 dc 0 ac 1

* IMAGING MODE
vrst rst_in 0 0
vinj inj_in 0 0

* DIE TEMPERATURE
* Read back as a voltage for the detector's thermal voltage below.
btemperature temperature 0 v='temper'
rtemperature temperature 0 1meg

.csparam supply={vdd}

.control
set supply = "$&supply"
save out row xdut.vcm
op
let offset_mv = 1000*(v(out) - v(xdut.vcm))
print offset_mv
if abs(offset_mv) > 50
  echo "ERROR: out is $&offset_mv mV from vcm at the operating point"
end

* R_j from the row impedance below the RF shorts' corner
ac lin 1 10k 10k
let rj_kohm = abs(v(row))/1000
print rj_kohm

ac lin 1 1meg 1meg
let row_gain = abs(v(out)/v(row))
print row_gain
echo "$&row_gain" >> noise_gain.txt

save all
noise v(out) ithz lin 1 1meg 1meg 1
print all > noise_shares.txt

* SPECTRA
* Written for the datasheet's plots and never printed. The device shares of a swept
* .noise are kept only with a summary point count, and land in the plot before the summary.
ac dec 10 1k 100meg
let gain_curve = abs(v(out)/v(row))
set wr_vecnames
wrdata noise_gain_sweep.txt gain_curve
noise v(out) ithz dec 10 1k 100meg 1
setplot previous
set filetype = ascii
write noise_sweep.raw all

* DETECTOR CURVATURE
* The selected detector's I''/(2 I'), the current responsivity of a square-law detector,
* and the n that it implies in eta Pin / (2 n VT). The sink moves the detector's current
* alone, because the mirror holds the row current.
* Reset is held, because at these tolerances inm on the gigaohm DC element does not converge.
alter vrst dc=$supply
option reltol=1e-6 vntol=1e-10
dc ithz -1u 1u 1u
let slope = (v(row)[0] - v(row)[2])/2u
let bend = (v(row)[0] - 2*v(row)[1] + v(row)[2])/1e-12
let curvature_apw = -bend/(2*slope*slope)
let thermal_voltage = 8.617333e-5*(v(temperature)[1] + 273.15)
let n_ideality = 1/(2*thermal_voltage*curvature_apw)
print curvature_apw n_ideality
.endc
