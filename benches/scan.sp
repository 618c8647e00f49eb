* whole-slice test scan with the controller acting
.include supply.spice
.include ../circuits/readout.spice
.include controller.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TESTER
* 4 MHz clock and control through 50 Ohm with 1 ns edges.
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_source clk 50
xcclk clk 0 cparasitic c=20f
vrst_n rst_n_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst_n rst_n_source rst_n 50
xcrst_n rst_n 0 cparasitic c=20f
vscan scan_source 0 pwl(0 0 33.3u 0 33.301u {vdd} 33.8u {vdd} 33.801u 0)
rscan scan_source scan 50
xcscan scan 0 cparasitic c=20f
vaddr addr 0 0
.csparam logic_level={vdd/2}

* SLICE AND CONTROLLER
xctrl clk rst_n scan 0 vdd 0 0 0 addr addr addr sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj inj1 inj2 inj3 start measure busy pixel0 pixel1 pixel2 vdd 0 controller
xdut iref start row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj out vdd 0 readout

.control
save out inj sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst measure pixel0 pixel1 pixel2 start vdd xdut.vcm xdut.vbp xdut.xchannel.vcm_local

* START
* The operating point has every select low, as at power-up before the controller's
* reset acts. The controller then selects pixel 0 and holds start for 128 clocks after
* rst_n's release, so the bias lines recover from the open row through their fast-start
* switches. start falls at 32.9 us and the scan is taken at 33.6 us.
tran 1n 90u 30u 5n
meas tran start_fall when v(start)=$&logic_level fall=1
meas tran first_measure when v(measure)=$&logic_level rise=1
let start_to_measure_us = 1e6*(first_measure - start_fall)
print start_to_measure_us

* SETTLED LINES
* A line that had not settled when the scan was requested keeps moving through it. vbp is
* taken against vdd, which the row mirror's source follows as the supply current moves.
let vbp_gate = v(vdd) - v(xdut.vbp)
meas tran vbp_scan find vbp_gate at=33.6u
meas tran vbp_end find vbp_gate at=89.5u
meas tran vcm_scan find v(xdut.vcm) at=33.6u
meas tran vcm_end find v(xdut.vcm) at=89.5u
meas tran local_vcm_scan find v(xdut.xchannel.vcm_local) at=33.6u
meas tran local_vcm_end find v(xdut.xchannel.vcm_local) at=89.5u
let vbp_settle_uv = 1e6*abs(vbp_end - vbp_scan)
let vcm_settle_uv = 1e6*abs(vcm_end - vcm_scan)
let local_vcm_settle_uv = 1e6*abs(local_vcm_end - local_vcm_scan)
print vbp_settle_uv vcm_settle_uv local_vcm_settle_uv
if vcm_settle_uv > 100
  echo "ERROR: vcm moved $&vcm_settle_uv uV during the scan"
end
if local_vcm_settle_uv > 100
  echo "ERROR: the channel's vcm moved $&local_vcm_settle_uv uV during the scan"
end
if vbp_settle_uv > 1000
  echo "ERROR: vbp moved $&vbp_settle_uv uV during the scan"
end

set wr_singlescale
set wr_vecnames
wrdata scan.txt v(out) v(inj) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(amp_rst) v(measure) v(pixel0) v(pixel1) v(pixel2)
.endc
