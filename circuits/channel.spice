.subckt channel row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vcm ibias_ota ibias_fb ibias_inj
+ start rst inj out vdd vss

* ROW
xcore row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd vss core
xinj row inj ibias_inj vdd vss injector

* AMPLIFIER
xfb row inm out rst ibias_fb vdd vss feedback
xota vcm inm out ibias_ota vdd vss ota

.ends channel
