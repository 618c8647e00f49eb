* dynamic resistance of each pixel on the row bus, bias block as schematic
.include ../circuits/bias.spice
.include ../circuits/legs.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND REFERENCE
* As in supply.spice, without its output load, which would leave a node with no DC path here.
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5
xdecap vdd 0 cap_cmim w=70u l=70u
iref iref 0 10u
rref iref 0 10meg

xbias iref start vbp vbc vcm vdd 0 bias
xlegs iref ibias_ota ibias_fb ibias_inj vdd 0 legs
xdut row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd 0 core

* SELECT DRIVE
* The bench drive's select sources are switched in turn below. Reset and injector stay low.
.include drive.spice
vrst rst_in 0 0
vinj inj_in 0 0

* R_J PROBE
* A unit AC current into the row reads the row impedance as v(row).
ithz row 0 dc 0 ac 1

.csparam supply={vdd}

.control
set supply = "$&supply"
set previous = 3
foreach pixel 0 1 2 3 4 5 6 7
  alter vsel{$previous} dc=0
  alter vsel{$pixel} dc=$supply
  set previous = $pixel
  op

  * Only the addressed pixel may have its foot pulled down.
  let foot = vector(8)
  let foot[0] = v(xdut.xpixel0.foot)
  let foot[1] = v(xdut.xpixel1.foot)
  let foot[2] = v(xdut.xpixel2.foot)
  let foot[3] = v(xdut.xpixel3.foot)
  let foot[4] = v(xdut.xpixel4.foot)
  let foot[5] = v(xdut.xpixel5.foot)
  let foot[6] = v(xdut.xpixel6.foot)
  let foot[7] = v(xdut.xpixel7.foot)
  let switch_vds_mv = 1000*foot[$pixel]
  print switch_vds_mv
  let low_feet = 8*mean(foot lt 0.05)
  if switch_vds_mv > 50
    echo "ERROR: pixel $pixel is addressed but its foot sits at $&switch_vds_mv mV"
  end
  if low_feet > 1
    echo "ERROR: $&low_feet feet are pulled down while pixel $pixel is addressed"
  end

  ac lin 1 10k 10k
  let rj_kohm = abs(v(row))/1000
  print rj_kohm
end
.endc
