* supply power of the array in imaging mode
.include supply.spice
.include array_drive.spice
.include ../circuits/array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst
+ inj0 inj1 inj2 inj3 out out1 out2 out3 vdd 0 array

* TERAHERTZ BENCH MODEL
* About 100 nA of rectified current on every row, square-modulated at 1 MHz.
ithz0 row0 0 dc 0 pulse(0 100n 0 5n 5n 495n 1u)
ithz1 row1 0 dc 0 pulse(0 100n 0 5n 5n 495n 1u)
ithz2 row2 0 dc 0 pulse(0 100n 0 5n 5n 495n 1u)
ithz3 row3 0 dc 0 pulse(0 100n 0 5n 5n 495n 1u)

* IMAGING MODE
vrst rst_in 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vinj0 inj0_in 0 0
vinj1 inj1_in 0 0
vinj2 inj2_in 0 0
vinj3 inj3_in 0 0

.control
save vdd_pad vsupply#branch
tran 1n 8u 0 5n
let supply_power = -v(vdd_pad)*i(vsupply)
meas tran power_w avg supply_power from=3u to=8u
let power_mw = 1000*power_w
print power_mw
.endc
