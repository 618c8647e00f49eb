* injector current sunk from the row, steered on

* BIAS
vsupply vdd 0 {vdd}
iref iref 0 10u
vota ibias_ota 0 0.5
vfb ibias_fb 0 0.5
xbias iref start vbp vbc vcm vdd 0 bias
xlegs iref ibias_ota ibias_fb ibias_inj vdd 0 legs
vstart start 0 0

* INJECTOR
* The leg current is measured too, so that its share of the spread can be told from the mirror's.
vleg ibias_inj leg 0
xinj row inj leg vdd 0 injector

* ROW AND GATE
* The row is held at its operating voltage, and the sweep covers the lowest row at ss_cold.
.param row_v=0.55
vrow row 0 {row_v}
vinj inj 0 {vdd}

.control
save vrow#branch vleg#branch
dc vrow 0.5 0.6 0.05
meas dc row_current find vrow#branch at=0.55
meas dc low_current find vrow#branch at=0.5
meas dc high_current find vrow#branch at=0.6
meas dc leg_current find vleg#branch at=0.55
let inj_na = -1e9*row_current
let leg_ua = 1e6*leg_current
let ratio = inj_na/(1000*leg_ua)
let row_slope_pct = 100*(high_current - low_current)/row_current
print inj_na leg_ua ratio row_slope_pct
.endc
