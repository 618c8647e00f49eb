* written by hand in the form of a Magic extraction: a filter drawn as three rhigh pieces,
* a bleed drawn as two rppd pieces whose joint is also a port, and a pair whose joint
* also drives a gate, and two pieces of unequal width
.subckt series ibias filtered vdd mirror tap gate_in vss
X1 ibias joint_a vss rhigh l=68u w=0.5u b=0
X2 joint_b joint_a vss rhigh l=68u w=0.5u b=0
X3 joint_b filtered vss rhigh l=100u w=0.5u b=0
X4 vdd tap vss rppd l=15u w=2u b=0
X5 tap mirror vss rppd l=15u w=2u b=0
X6 gate_in joint_c vss rppd l=3u w=2u b=0
X7 joint_c vdd vss rppd l=3u w=2u b=0
X8 mirror joint_c vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X9 mirror joint_d vss rppd l=5u w=1u b=0
X10 joint_d gate_in vss rppd l=5u w=2u b=0
Cw0 joint_a vss 4e-15
Cw1 joint_a ibias 2e-15
Cw2 joint_b mirror 1e-15
.ends series
