.subckt pair a g out vss
X0 a g out vss sg13_lv_nmos ad=0.19p pd=1.38u w=1u
.ends pair
