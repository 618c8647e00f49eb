.subckt ota inp inm out ibias start vdd vss

* BIAS
Xbias ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=32.16u pd=32.16u
* The tail and sink gates are filtered to about 10 kHz. Unfiltered, the
* diode's noise reaches the 500 uA tail at a ratio of 24, and the bleed
* resistors turn part of it into a differential error.
Xfilter ibias bias_filtered vss rhigh w=0.5u l=680u ; about 2 MOhm
Xfilter_cap bias_filtered vss cap_cmim w=70u l=70u ; about 7.4 pF, a MIM because gate leakage through 2 MOhm would move the tail bias
* start shorts the filter during power-up. The switch is kept small, because the charge it
* leaves when it opens steps bias_filtered by at most 55 uV (0.06 % of the tail current).
* ibias sits at 0.26 to 0.37 V, so an NMOS alone conducts at every corner.
Xfilter_start ibias start bias_filtered vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u ; narrowest with two contacts a side
Xantenna start vdd dpantenna w=0.78u l=0.78u ; start reaches only this gate
Xtail tail bias_filtered vss vss sg13_lv_nmos w=380u l=2u ng=38 as=110.2p ad=110.2p ps=782u pd=782u

* INPUT PAIR
* The short channel keeps Cp near 0.55 pF. A longer pair gains less in
* flicker than it loses through the larger noise gain.
Xinm mirror inm tail vss sg13_lv_nmos w=400u l=0.25u ng=40 as=116p ad=116p ps=823.2u pd=823.2u
Xinp stage1 inp tail vss sg13_lv_nmos w=400u l=0.25u ng=40 as=116p ad=116p ps=823.2u pd=823.2u

* LOADS
Xload_diode mirror mirror vdd vdd sg13_lv_pmos w=200u l=2u ng=20 as=58p ad=58p ps=411.6u pd=411.6u
Xload_out stage1 mirror vdd vdd sg13_lv_pmos w=200u l=2u ng=20 as=58p ad=58p ps=411.6u pd=411.6u
* The bleed resistors carry about half of each side's current, because a
* resistor at the same drop is far quieter than the PMOS load it relieves.
Xbleed_diode vdd mirror vss rppd w=2u l=30u
Xbleed_out vdd stage1 vss rppd w=2u l=30u

* OUTPUT STAGE
Xdrive out stage1 vdd vdd sg13_lv_pmos w=320u l=2u ng=32 as=92.8p ad=92.8p ps=658.6u pd=658.6u
Xsink out bias_filtered vss vss sg13_lv_nmos w=100u l=2u ng=10 as=29p ad=29p ps=205.8u pd=205.8u ; about 150 uA

* COMPENSATION
Xnull stage1 miller vss rppd w=2u l=3u
Xcomp miller out cap_cmim w=48u l=48u

.ends ota
