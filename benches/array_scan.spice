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
.csparam scan_stop={scan_stop}
.csparam last_check={scan_stop - 0.5u}

* ROWS WITH AN INJECTOR
* injected_rows and scan_stop come from the deck that includes this file.
vinj_rows0 inj_rows0_source 0 {vdd*floor(injected_rows - 2*floor(injected_rows/2))}
vinj_rows1 inj_rows1_source 0 {vdd*floor(floor(injected_rows/2) - 2*floor(injected_rows/4))}
vinj_rows2 inj_rows2_source 0 {vdd*floor(floor(injected_rows/4) - 2*floor(injected_rows/8))}
vinj_rows3 inj_rows3_source 0 {vdd*floor(floor(injected_rows/8) - 2*floor(injected_rows/16))}
rinj_rows0 inj_rows0_source inj_rows0 50
rinj_rows1 inj_rows1_source inj_rows1 50
rinj_rows2 inj_rows2_source inj_rows2 50
rinj_rows3 inj_rows3_source inj_rows3 50

* ARRAY AND CONTROLLER
* Channel 0 drives the net out, which carries the next-stage load of supply.spice.
xctrl clk rst_n scan 0 inj_rows0 inj_rows1 inj_rows2 inj_rows3 addr addr addr
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj0 inj1 inj2 inj3 start measure busy
+ pixel0 pixel1 pixel2 vdd 0 controller
xdut iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst
+ inj0 inj1 inj2 inj3 out out1 out2 out3 vdd 0 array
xload1 out1 0 cap_cmim w=25.6u l=25.6u
xload2 out2 0 cap_cmim w=25.6u l=25.6u
xload3 out3 0 cap_cmim w=25.6u l=25.6u

.control
save out out1 out2 out3 inj0 inj1 inj2 inj3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst
+ measure pixel0 pixel1 pixel2 start vdd xdut.vcm xdut.vbp xdut.xchannel0.vcm_local xdut.xchannel3.vcm_local

* START
* The operating point has every select low, as at power-up before the controller's
* reset acts. The controller then selects pixel 0 and holds start for 128 clocks after
* rst_n's release, so the bias lines recover from four open rows through their fast-start
* switches. start falls at 32.9 us and the scan is taken at 33.6 us. Its eight slots end
* at 89.6 us.
tran 1n $&scan_stop 30u 20n
meas tran start_fall when v(start)=$&logic_level fall=1
meas tran first_measure when v(measure)=$&logic_level rise=1
let start_to_measure_us = 1e6*(first_measure - start_fall)
print start_to_measure_us

* SETTLED LINES
* A line that had not settled when the scan was requested keeps moving through it. The
* near and far channels' own vcm are checked beside the shared one.
let vbp_gate = v(vdd) - v(xdut.vbp)
meas tran vbp_scan find vbp_gate at=33.6u
meas tran vbp_end find vbp_gate at=$&last_check
meas tran vcm_scan find v(xdut.vcm) at=33.6u
meas tran vcm_end find v(xdut.vcm) at=$&last_check
meas tran near_vcm_scan find v(xdut.xchannel0.vcm_local) at=33.6u
meas tran near_vcm_end find v(xdut.xchannel0.vcm_local) at=$&last_check
meas tran far_vcm_scan find v(xdut.xchannel3.vcm_local) at=33.6u
meas tran far_vcm_end find v(xdut.xchannel3.vcm_local) at=$&last_check
let vbp_settle_uv = 1e6*abs(vbp_end - vbp_scan)
let vcm_settle_uv = 1e6*abs(vcm_end - vcm_scan)
let near_vcm_settle_uv = 1e6*abs(near_vcm_end - near_vcm_scan)
let far_vcm_settle_uv = 1e6*abs(far_vcm_end - far_vcm_scan)
print vbp_settle_uv vcm_settle_uv near_vcm_settle_uv far_vcm_settle_uv
if vcm_settle_uv > 100
  echo "ERROR: vcm moved $&vcm_settle_uv uV during the scan"
end
if near_vcm_settle_uv > 100
  echo "ERROR: channel 0's vcm moved $&near_vcm_settle_uv uV during the scan"
end
if far_vcm_settle_uv > 100
  echo "ERROR: channel 3's vcm moved $&far_vcm_settle_uv uV during the scan"
end
if vbp_settle_uv > 1000
  echo "ERROR: vbp moved $&vbp_settle_uv uV during the scan"
end

set wr_singlescale
set wr_vecnames
wrdata array_scan.txt v(out) v(out1) v(out2) v(out3) v(inj0) v(inj1) v(inj2) v(inj3)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(amp_rst) v(measure)
+ v(pixel0) v(pixel1) v(pixel2)
.endc
