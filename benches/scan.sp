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
vscan scan_source 0 pwl(0 0 150u 0 150.001u {vdd} 150.5u {vdd} 150.501u 0)
rscan scan_source scan 50
xcscan scan 0 cparasitic c=20f
vaddr addr 0 0

* SLICE AND CONTROLLER
xctrl clk rst_n scan addr addr addr sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj measure busy pixel0 pixel1 pixel2 vdd 0 controller
vstart start 0 0
xdut iref start row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj out vdd 0 readout

.control
save out inj sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst measure pixel0 pixel1 pixel2 xdut.vcm xdut.vbp

* POWER-UP
* The operating point has every select low, as at power-up before the controller's
* reset acts. Opening the row moves the mirror's gate charge onto vbp, whose filter
* recovers in about 30 us, so the scan is requested at 150 us.
tran 1n 208u 120u 5n
meas tran vbp_before find v(xdut.vbp) at=130u
meas tran vbp_scan find v(xdut.vbp) at=150u
meas tran vcm_before find v(xdut.vcm) at=130u
meas tran vcm_scan find v(xdut.vcm) at=150u
meas tran vcm_end find v(xdut.vcm) at=207u
let vbp_settle_uv = 1e6*abs(vbp_scan - vbp_before)
let vcm_settle_uv = 1e6*abs(vcm_scan - vcm_before)
let vcm_drift_uv = 1e6*abs(vcm_end - vcm_scan)
print vbp_settle_uv vcm_settle_uv vcm_drift_uv
if vcm_settle_uv > 100
  echo "ERROR: vcm moved $&vcm_settle_uv uV in the 20 us before the scan"
end
if vbp_settle_uv > 1000
  echo "ERROR: vbp moved $&vbp_settle_uv uV in the 20 us before the scan"
end

set wr_singlescale
set wr_vecnames
wrdata scan.txt v(out) v(inj) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(amp_rst) v(measure) v(pixel0) v(pixel1) v(pixel2)
.endc
