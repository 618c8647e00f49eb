* noise case: an extracted row in Magic's terminal order, fingers split and renumbered, some source first
.subckt core row sel0 sel1 sel2 vbp vbc vdd vss
X0 a_210_n96# row row vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X1 a_40_n96# sel0 vss vss sg13_lv_nmos ad=1.6p pd=12.2u as=2.9p ps=24.64u w=10u l=0.13u ng=8
X2 row row a_40_n96# vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.58p ps=4.56u w=2u l=0.13u ng=2
X3 row vbc a_n60_200# vdd sg13_lv_pmos ad=8.8p pd=69.3u as=17.7p ps=138.6u w=60.9u l=0.5u ng=29
X4 row row a_210_n96# vss sg13_lv_nmos ad=1.9e-13 pd=1.38e-06 as=1.9e-13 ps=1.38e-06 w=1e-06 l=1.3e-07
X5 a_380_n96# row row vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1e-06 l=1.3e-07
X6 a_210_n96# sel1 vss vss sg13_lv_nmos ad=1.6p pd=12.2u as=2.9p ps=24.64u w=10u l=0.13u ng=8
X7 a_520_40# row row vss sg13_lv_nmos ad=0.87p pd=6.58u as=0.87p ps=6.58u w=3u l=0.5u
X8 a_40_n96# row row vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X9 a_210_n96# row row vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u m=1
X10 row row a_380_n96# vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=2
X11 a_380_n96# sel2 vss vss sg13_lv_nmos ad=1.6p pd=12.2u as=2.9p ps=24.64u w=10u l=0.13u ng=8
X12 a_n60_200# vbp a_n60_320# vdd sg13_lv_pmos ad=12.1p pd=84.2u as=12.1p ps=84.2u w=40u l=8u ng=4
C0 row vss 0.41p
C1 a_210_n96# vss 2.3f
.ends

xcore row sel0 sel1 sel2 vbp vbc vdd 0 core
ithz row 0 dc 0 ac 1
