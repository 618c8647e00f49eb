* no subcircuit
X0 a g out vss sg13_lv_nmos w=1u l=0.13u
