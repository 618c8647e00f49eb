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
* CHANNEL WIRING
* What the drawn channel's extraction adds on its ports beyond its four blocks' own
* (scripts/wiring_loads.py), rounded up. inm (1.1 fF) and vcm_local (48 fF) are inside the
* channel, and a load there would fail the channel's LVS, so they carry none.
xwchannel_row row vss cparasitic c=12f
xwchannel_out out vss cparasitic c=65f
xwchannel_inj inj vss cparasitic c=140f
xwchannel_rst rst vss cparasitic c=26f
xwchannel_vbp vbp vss cparasitic c=41f
xwchannel_vbc vbc vss cparasitic c=40f
xwchannel_vcm vcm vss cparasitic c=16f
xwchannel_start start vss cparasitic c=36f
xwchannel_ibias_ota ibias_ota vss cparasitic c=21f
xwchannel_ibias_fb ibias_fb vss cparasitic c=36f
xwchannel_ibias_inj ibias_inj vss cparasitic c=49f
.ends readout
