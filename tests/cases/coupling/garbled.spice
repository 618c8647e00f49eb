* channel, extracted by Magic
.subckt channel row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vcm ibias_ota ibias_fb ibias_inj start rst inj out vdd vss
X0 xota_mirror inm xota_tail vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
Cw0 inj vbp 5e-18
Cw1 inj vcm 1.2e-1x7
.ends channel
