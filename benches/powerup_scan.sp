* whole-slice test scan from a supply ramp
.include supply.spice
.include ../circuits/readout.spice
.include controller.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TESTER
* The supply and the reference come up together in 10 us, rst_n is released 2 us later,
* and the scan is requested right after start falls, 128 clocks after the release.
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_source clk 50
xcclk clk 0 cparasitic c=20f
.param release=12u
vrst_n rst_n_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst_n rst_n_source rst_n 50
xcrst_n rst_n 0 cparasitic c=20f
vscan scan_source 0 pwl(0 0 44.3u 0 44.301u {vdd} 44.8u {vdd} 44.801u 0)
rscan scan_source scan 50
xcscan scan 0 cparasitic c=20f
vaddr addr 0 0
.csparam logic_level={vdd/2}
.csparam supply={vdd}
.csparam release={release}

* SLICE AND CONTROLLER
xctrl clk rst_n scan 0 vdd 0 0 0 addr addr addr sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj inj1 inj2 inj3 start measure busy pixel0 pixel1 pixel2 vdd 0 controller
xdut iref start row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj out vdd 0 readout

.control
save out inj sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst measure pixel0 pixel1 pixel2

* RAMPS
compose supply_ramp values 0 0 10u $&supply
compose reference_ramp values 0 0 10u 10u
alter @vsupply[pwl] = supply_ramp
alter @iref[pwl] = reference_ramp

tran 1n 102u 40u 5n
meas tran first_measure when v(measure)=$&logic_level rise=1
meas tran last_measure when v(measure)=$&logic_level fall=last
let release_to_scan_us = 1e6*(first_measure - release)
let release_to_end_us = 1e6*(last_measure - release)
print release_to_scan_us release_to_end_us

set wr_singlescale
set wr_vecnames
wrdata scan.txt v(out) v(inj) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(amp_rst) v(measure) v(pixel0) v(pixel1) v(pixel2)
.endc
