* settling of every channel after an injector edge, all four injectors switching
.include supply.spice
.include array_drive.spice
.include ../circuits/array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst
+ inj0 inj1 inj2 inj3 out out1 out2 out3 vdd 0 array

* R_J FIXTURE
* A DC sink beside each row's selected detector takes part of its row current until
* R_j reaches 5.2 kOhm. The four searches share each .ac run.
isink0 row0 0 dc 0
isink1 row1 0 dc 0
isink2 row2 0 dc 0
isink3 row3 0 dc 0
ithz0 row0 0 dc 0 ac 1
ithz1 row1 0 dc 0 ac 1
ithz2 row2 0 dc 0 ac 1
ithz3 row3 0 dc 0 ac 1

* TEST MODE EDGES
* Reset is also held for the search's operating points, as in the slice's deck, because
* inm on the gigaohm DC element does not converge at these tolerances with it open.
vrst rst_in 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0)
vinj0 inj0_in 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
vinj1 inj1_in 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
vinj2 inj2_in 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
vinj3 inj3_in 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)

* The 1 % band is about 52 uV, below the default tolerances, and the drawn feedback
* network's reset path has nodes of a few femtofarads. The tolerances are ten times looser
* than the slice's, because the whole array's operating point does not converge at the
* slice's tighter check (reltol 1e-7). The check below runs at the slice's own 1e-6.
.options reltol=1e-5 vntol=1e-8 chgtol=1e-18

.control
save out out1 out2 out3 row0 row1 row2 row3
setplot new
set store = $curplot
let sink = vector(4)
let sink_a = vector(4)
let conductance_a = vector(4)
let rise_b = vector(4)
let rise_slope = vector(4)
let rise_band = vector(4)
let rise_ns = vector(4)

* SINK SEARCH
* 1/R_j falls nearly in proportion to the sink's current, so a secant on 1/R_j, aimed
* just above 5.2 kOhm, lands within 5.2 to 5.25 kOhm in two or three .ac runs per row.
* A row already at 5.2 kOhm or above keeps no sink.
ac lin 1 10k 10k
foreach channel 0 1 2 3
  let rj = abs(v(row{$channel}))
  let {$store}.sink_a[$channel] = 0
  let {$store}.conductance_a[$channel] = 1/rj
  let {$store}.sink[$channel] = 1u
  if rj >= 5200
    let {$store}.sink[$channel] = 0
  end
  let sink = {$store}.sink[$channel]
  alter isink$channel dc=$&sink
end
repeat 4
  ac lin 1 10k 10k
  let pending = 0
  foreach channel 0 1 2 3
    let rj = abs(v(row{$channel}))
    let sink = {$store}.sink[$channel]
    if sink > 0
      if rj < 5200 | rj > 5250
        let pending = pending + 1
        let slope = (1/rj - {$store}.conductance_a[$channel])/(sink - {$store}.sink_a[$channel])
        let {$store}.sink_a[$channel] = sink
        let {$store}.conductance_a[$channel] = 1/rj
        let sink = sink + (1/5220 - 1/rj)/slope
        let {$store}.sink[$channel] = sink
        alter isink$channel dc=$&sink
      end
    end
  end
  if pending = 0
    break
  end
end
if pending > 0
  ac lin 1 10k 10k
end
foreach channel 0 1 2 3
  let rj_kohm = abs(v(row{$channel}))/1000
  print rj_kohm
  if rj_kohm > 5.25
    echo "ERROR: the sink search of row $channel ended at R_j = $&rj_kohm kOhm, not 5.2 kOhm"
  end
  if rj_kohm < 5.2
    echo "ERROR: the sink search of row $channel ended at R_j = $&rj_kohm kOhm, not 5.2 kOhm"
  end
  let isink_ua = {$store}.sink[$channel]*1e6
  print isink_ua
end

* SETTLING
* After reset the output relaxes towards the DC element's own offset (R Cf near 80 us),
* so each edge settles onto a slow line, fitted over the last 400 ns before the next edge.
tran 0.1n 3.5u 0 2n
set output = out
foreach channel 0 1 2 3
  if $channel > 0
    set output = out{$channel}
  end
  meas tran rise_a avg v($output) from=2.1u to=2.3u
  meas tran rise_b avg v($output) from=2.3u to=2.5u
  meas tran fall_a avg v($output) from=3.1u to=3.3u
  meas tran fall_b avg v($output) from=3.3u to=3.5u
  meas tran start find v($output) at=1.5u
  let rise_slope = (rise_b - rise_a)/200n
  let fall_slope = (fall_b - fall_a)/200n
  let rise_line = rise_b + rise_slope*(time - 2.4u)
  let fall_line = fall_b + fall_slope*(time - 3.4u)
  let rise_step = rise_b + rise_slope*(1.5u - 2.4u) - start
  let fall_step = fall_b + fall_slope*(2.5u - 3.4u) - (rise_b + rise_slope*(2.5u - 2.4u))
  let rise_error = abs(v($output) - rise_line)
  let fall_error = abs(v($output) - fall_line)
  let rise_band = abs(rise_step)/100
  let fall_band = abs(fall_step)/100
  meas tran rise_end when rise_error=rise_band fall=last from=1.5u to=2.5u
  meas tran fall_end when fall_error=fall_band fall=last from=2.5u to=3.5u
  let rise_ns = (rise_end - 1.5u)*1e9
  let fall_ns = (fall_end - 2.5u)*1e9
  let step_mv = 1000*rise_step
  print step_mv rise_ns fall_ns
  let settle_ns = rise_ns
  if fall_ns > rise_ns
    let settle_ns = fall_ns
  end
  print settle_ns
  let {$store}.rise_b[$channel] = rise_b
  let {$store}.rise_slope[$channel] = rise_slope
  let {$store}.rise_band[$channel] = rise_band
  let {$store}.rise_ns[$channel] = rise_ns
end

* CONVERGENCE CHECK
* The rising edges again with tolerances and step ten times tighter, up to 1.9 us,
* where every edge has long settled.
option reltol=1e-6 vntol=1e-9
tran 0.01n 1.9u 0 0.2n
set output = out
foreach channel 0 1 2 3
  if $channel > 0
    set output = out{$channel}
  end
  let tight_error = abs(v($output) - ({$store}.rise_b[$channel] + {$store}.rise_slope[$channel]*(time - 2.4u)))
  let tight_band = {$store}.rise_band[$channel]
  meas tran tight_end when tight_error=tight_band fall=last from=1.5u to=1.9u
  let tight_ns = (tight_end - 1.5u)*1e9
  let moved_ns = abs(tight_ns - {$store}.rise_ns[$channel])
  print tight_ns moved_ns
  if moved_ns > 2
    echo "ERROR: settle_ns of channel $channel moved by $&moved_ns ns with tolerances ten times tighter"
  end
end
.endc
