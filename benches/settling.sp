* settling after an injector edge at the highest R_j
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* R_J FIXTURE
* A DC sink beside the selected detector takes part of the row current until R_j reaches 5.2 kOhm.
isink row 0 dc 0
ithz row 0 dc 0 ac 1

* TEST MODE EDGES
* Reset is also held for the search's operating points. With it open, inm hangs on the
* gigaohm DC element, and at reltol 1e-6 some of those points fell back to transient ones.
vrst rst_in 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0)
vinj inj_in 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)

* The 1 % band is about 52 uV, below the default tolerances.
* The charge tolerance goes down with them, because the drawn feedback network's reset
* path has nodes of a few femtofarads.
.options reltol=1e-6 vntol=1e-9 chgtol=1e-18

.control
save out row

* SINK SEARCH
ac lin 1 10k 10k
let rj = abs(v(row))
set rj = "$&rj"
set low = 0
set high = 14e-6
if $rj < 5200
  repeat 16
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter isink dc=$middle
    ac lin 1 10k 10k
    let rj = abs(v(row))
    if rj < 5200
      set low = $middle
    else
      set high = $middle
    end
  end
  alter isink dc=$high
  ac lin 1 10k 10k
  let rj = abs(v(row))
  set rj = "$&rj"
  if rj > 5250
    echo "ERROR: the sink search ended at R_j = $&rj Ohm, not 5.2 kOhm"
  end
end
let rj_kohm = $rj/1000
print rj_kohm
let isink_ua = $high*1e6
if isink_ua > 13.9
  let isink_ua = 0
end
print isink_ua

* SETTLING
* After reset the output relaxes towards the DC element's own offset (R Cf near 80 us),
* so each edge settles onto a slow line, fitted over the last 400 ns before the next edge.
tran 0.1n 3.5u 0 1n
meas tran rise_a avg v(out) from=2.1u to=2.3u
meas tran rise_b avg v(out) from=2.3u to=2.5u
meas tran fall_a avg v(out) from=3.1u to=3.3u
meas tran fall_b avg v(out) from=3.3u to=3.5u
meas tran start find v(out) at=1.5u
let rise_slope = (rise_b - rise_a)/200n
let fall_slope = (fall_b - fall_a)/200n
let rise_line = rise_b + rise_slope*(time - 2.4u)
let fall_line = fall_b + fall_slope*(time - 3.4u)
let rise_step = rise_b + rise_slope*(1.5u - 2.4u) - start
let fall_step = fall_b + fall_slope*(2.5u - 3.4u) - (rise_b + rise_slope*(2.5u - 2.4u))
let rise_error = abs(v(out) - rise_line)
let fall_error = abs(v(out) - fall_line)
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
set rise_ns = "$&rise_ns"
set rise_b = "$&rise_b"
set rise_slope = "$&rise_slope"
set rise_band = "$&rise_band"

* CONVERGENCE CHECK
* The rising edge again with tolerances and step ten times tighter.
option reltol=1e-7 vntol=1e-10
tran 0.01n 2.1u 0 0.1n
let tight_error = abs(v(out) - ($rise_b + $rise_slope*(time - 2.4u)))
let tight_band = $rise_band
meas tran tight_end when tight_error=tight_band fall=last from=1.5u to=2.1u
let tight_ns = (tight_end - 1.5u)*1e9
let moved_ns = abs(tight_ns - $rise_ns)
print tight_ns moved_ns
if moved_ns > 2
  echo "ERROR: settle_ns moved by $&moved_ns ns with tolerances ten times tighter"
end

* EDGE
* The tight rising edge, written for the datasheet's plots and never printed.
set wr_vecnames
set wr_singlescale
wrdata settling_edge.txt v(out) v(row)
.endc
