* untrimmed test-mode output of the 32 pixels of the array
.include supply.spice
.include array_drive.spice
.include ../circuits/array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst
+ inj0 inj1 inj2 inj3 out out1 out2 out3 vdd 0 array

* TEST MODE
* One transient reads the eight columns in turn, each in a slot of 2.8 us. Reset is held
* for the first 0.6 us of a slot, while a 100 nA step of the terahertz bench source on
* every row reads R_j. The injectors then run two periods from 0.8 us, both measured.
* The operating point has column 0 selected, so no row starts open.
.param column_slot=2.8u
.param slot={column_slot}
ithz0 row0 0 pulse(0 100n 0.2u 1n 1n {0.2u - 2n} {slot})
ithz1 row1 0 pulse(0 100n 0.2u 1n 1n {0.2u - 2n} {slot})
ithz2 row2 0 pulse(0 100n 0.2u 1n 1n {0.2u - 2n} {slot})
ithz3 row3 0 pulse(0 100n 0.2u 1n 1n {0.2u - 2n} {slot})
vrst rst_in 0 pulse({vdd} 0 0.6u 1n 1n {slot - 0.6u - 2n} {slot})
vinj0 inj0_in 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.3u {vdd} 1.301u 0 1.8u 0 1.801u {vdd} 2.3u {vdd}
+ 2.301u 0 {slot} 0) r=0
vinj1 inj1_in 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.3u {vdd} 1.301u 0 1.8u 0 1.801u {vdd} 2.3u {vdd}
+ 2.301u 0 {slot} 0) r=0
vinj2 inj2_in 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.3u {vdd} 1.301u 0 1.8u 0 1.801u {vdd} 2.3u {vdd}
+ 2.301u 0 {slot} 0) r=0
vinj3 inj3_in 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.3u {vdd} 1.301u 0 1.8u 0 1.801u {vdd} 2.3u {vdd}
+ 2.301u 0 {slot} 0) r=0

* The signal is a few mV on a 0.6 V node, below the default tolerances. Against reltol
* 1e-6 and a 2 ns step, these move the amplitudes by about 1 uV, the same in every
* pixel, and R_j by under 15 Ohm, at half the CPU time (README, mismatch benches).
.options reltol=1e-5 vntol=1e-9
.csparam slot={slot}

.control
save out out1 out2 out3 inj0 inj1 inj2 inj3 row0 row1 row2 row3 xdut.vcm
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
    echo "ERROR: vcm moved $&vcm_drift_uv uV during column $pixel's measurement"
  end
  foreach channel 0 1 2 3
    meas tran row_before avg v(row{$channel}) from=$&before_from to=$&before_to
    meas tran row_on avg v(row{$channel}) from=$&on_from to=$&on_to
    meas tran row_after avg v(row{$channel}) from=$&after_from to=$&after_to
    let rj = ((row_before + row_after)/2 - row_on)/100n
    echo "$pixel $channel $&rj $&window_start $&window_stop" >> array_mismatch_rj.txt
  end
end
unset numdgt

* Coincident breakpoints at the slot edges give time points closer than wrdata prints,
* so the waveforms are written on the transient's own 1 ns grid.
linearize out out1 out2 out3 inj0 inj1 inj2 inj3
set wr_singlescale
set wr_vecnames
wrdata array_mismatch.txt v(out) v(out1) v(out2) v(out3) v(inj0) v(inj1) v(inj2) v(inj3)
.endc
