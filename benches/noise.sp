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

.control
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
.endc
