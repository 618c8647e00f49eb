* ota, extracted by Magic
.subckt ota inp inm out ibias start vdd vss
X0 mirror inm tail vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
Cw0 inm out 3.8e-15
Cw1 inm vss 4.4e-14
.ends ota
