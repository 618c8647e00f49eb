* written by hand in the terminal order of a Magic extraction
.subckt pair a b g out vdd vss
X0 a g out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 out g a vss sg13_lv_nmos ad=0.29p pd=2.18u as=0.21p ps=1.42u w=1u l=0.13u pre_layout=0
X2 a g out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u
+ l=0.13u pre_layout=0
X3 a g out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X4 b g out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X5 out g a vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X6 out g a vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X7 a vss cap_cmim l=11.5u w=11.5u
X8 vdd a vss rppd l=69.7u w=1.45u b=0
Cw0 a out 5.12454e-15
Cw1 a vss 1.2e-16
Cw2 net_6_3_34_2 vss 1.5e-14
Rfloat0 net_6_3_34_2 0 1e15
.ends pair
