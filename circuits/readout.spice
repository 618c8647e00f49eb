.include channel.spice

.subckt readout iref start row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst inj out vdd vss

* BIAS
xbias iref start vbp vbc vcm vdd vss bias
xlegs iref ibias_ota ibias_fb ibias_inj vdd vss legs

* CHANNEL
xchannel row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vcm ibias_ota ibias_fb ibias_inj
+ start rst inj out vdd vss channel

* WIRE LOADS
* Gate lines run about 200 um from the bias block to the row mirror.
xwvbp vbp vss cparasitic c=30f
xwvbc vbc vss cparasitic c=30f
xwvcm vcm vss cparasitic c=20f
.ends readout
