* channel, extracted by Magic
.subckt channel row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vcm ibias_ota ibias_fb ibias_inj start rst inj out vdd vss
X0 xota_mirror inm xota_tail vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
X1 xota_stage1 vcm_local xota_tail vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
Cw0 inj vbp 5e-18
Cw1 vbp inj 4e-18
Cw2 sel0 vcm 0.003f
Cw3 inm inj 8e-19
Cw4 inj xfb_inm 5e-15
Cw5 xinj_inj_buffered inm 2e-15
Cw6 inj vss 1.3878e-13
Cw7 sel6 vbc 4e-17
.ends channel
