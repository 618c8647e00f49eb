* untrimmed test-mode output of the eight pixels of one row
.include slice.spice
.include columns.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TEST MODE
* One transient reads the eight columns in turn, each in a slot of 2.8 us, as the array's
* mismatch bench does. Reset is held for the first 0.6 us of a slot, while a 100 nA step
* of the terahertz bench source reads R_j. The injector then runs two periods from 0.8 us,
* both measured. The operating point has column 0 selected, so the row never starts open.
.param column_slot=2.8u
.param slot={column_slot}
ithz row 0 pulse(0 100n 0.2u 1n 1n {0.2u - 2n} {slot})
vrst rst_in 0 pulse({vdd} 0 0.6u 1n 1n {slot - 0.6u - 2n} {slot})
vinj inj_in 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.3u {vdd} 1.301u 0 1.8u 0 1.801u {vdd} 2.3u {vdd}
+ 2.301u 0 {slot} 0) r=0
xbrst rst rst_in vdd 0 sg13g2_buf_2
xbinj inj inj_in vdd 0 sg13g2_buf_2
vstart start_in 0 0
xbstart start start_in vdd 0 sg13g2_buf_2

* The signal is a few mV on a 0.6 V node, below the default tolerances. Against reltol
* 1e-6 and a 2 ns step, these move the amplitudes by about 1 uV, the same in every
* pixel, and R_j by under 15 Ohm, at half the CPU time (README, mismatch benches).
.options reltol=1e-5 vntol=1e-9
.csparam slot={slot}

.control
save out inj row xdut.vcm
let frame = 8*slot
let stop = frame + 0.1u
tran 1n $&stop 0 5n

* R_J, VCM AND WINDOWS
* The select change kicks the bias lines, and the row drifts for a few us after it. The
* row is therefore read before, during and after the step at equal spacing, so that a
* linear drift cancels.
set numdgt = 10
foreach pixel 0 1 2 3 4 5 6 7
  let begin = $pixel*slot
  let before_from = begin + 0.15u
  let before_to = begin + 0.2u
  let on_from = begin + 0.35u
  let on_to = begin + 0.4u
  let after_from = begin + 0.55u
  let after_to = begin + 0.6u
  let window_start = begin + 0.75u
  let window_stop = begin + 2.85u
  meas tran vcm_start find v(xdut.vcm) at=$&window_start
  meas tran vcm_end find v(xdut.vcm) at=$&window_stop
  let vcm_drift_uv = 1e6*abs(vcm_end - vcm_start)
  if vcm_drift_uv > 100
    echo "ERROR: vcm moved $&vcm_drift_uv uV during pixel $pixel's measurement"
  end
  meas tran row_before avg v(row) from=$&before_from to=$&before_to
  meas tran row_on avg v(row) from=$&on_from to=$&on_to
  meas tran row_after avg v(row) from=$&after_from to=$&after_to
  let rj = ((row_before + row_after)/2 - row_on)/100n
  echo "$pixel 0 $&rj $&window_start $&window_stop" >> mismatch_rj.txt
end
unset numdgt

* Coincident breakpoints at the slot edges give time points closer than wrdata prints,
* so the waveforms are written on the transient's own 1 ns grid.
linearize out inj
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt v(out) v(inj)
.endc
