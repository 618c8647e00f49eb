.subckt readout iref row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst inj out vdd vss

* BIAS AND ROW
xbias iref vbp vbc ibias_ota ibias_inj ibias_fb vcm vdd vss bias
xcore row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd vss core
xinj row inj ibias_inj vdd vss injector

* AMPLIFIER
xfb row inm out rst ibias_fb vdd vss feedback
xota vcm inm out ibias_ota vdd vss ota

* WIRE LOADS
* Gate lines run about 200 um from the bias block to the row mirror.
xwvbp vbp vss cparasitic c=30f
xwvbc vbc vss cparasitic c=30f
xwvcm vcm vss cparasitic c=20f
.ends readout
