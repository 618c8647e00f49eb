.subckt pair a g out vss
X0 a g out vss sg13_lv_nmos ad=0.19p pd=1.38u w=1u l=0.13u
X1 out g a vss sg13_lv_nmos ad=0.29p pd=2.18u w=one l=0.13u
.ends pair
