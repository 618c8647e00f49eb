.subckt channel row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vcm ibias_ota ibias_fb ibias_inj
+ start rst inj out vdd vss

* ROW
xcore row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd vss core
xinj row inj ibias_inj vdd vss injector

* AMPLIFIER
xfb row inm out rst ibias_fb vdd vss feedback
xota vcm_local inm out ibias_ota start vdd vss ota

* VCM ISOLATION
* The input pair couples its own 1 MHz into vcm_local, and the shared vcm would carry it
* to the other rows. 6 MOhm on 10 pF holds the resistor to about 1 nV/rtHz at inp.
Xvcm_isolation vcm vcm_local vss rhigh w=0.5u l=2200u ; 6 MOhm
Xvcm_local_cap1 vcm_local vss cap_cmim w=58u l=58u
Xvcm_local_cap2 vcm_local vss cap_cmim w=58u l=58u
Xvcm_start_n vcm start vcm_local vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; conducts while vcm_local is low
Xvcm_start_p vcm start_n vcm_local vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; conducts near vcm's final 0.61 to 0.74 V
Xstart_inverter_n start_n start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xstart_inverter_p start_n start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends channel
