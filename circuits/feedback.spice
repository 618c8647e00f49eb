.subckt feedback row inm out rst ibias vdd vss

* INPUT AND FEEDBACK CAPACITORS
Xcin0 inm row cap_cmim w=11.5u l=11.5u
Xcin1 inm row cap_cmim w=11.5u l=11.5u
Xcin2 inm row cap_cmim w=11.5u l=11.5u
Xcin3 inm row cap_cmim w=11.5u l=11.5u
Xcin4 inm row cap_cmim w=11.5u l=11.5u
Xcin5 inm row cap_cmim w=11.5u l=11.5u
Xcin6 inm row cap_cmim w=11.5u l=11.5u
Xcin7 inm row cap_cmim w=11.5u l=11.5u
Xcin8 inm row cap_cmim w=11.5u l=11.5u
Xcin9 inm row cap_cmim w=11.5u l=11.5u
* Cf is 186 fF, 7.3 % under the Cin unit, because the loop gain left at
* 1 MHz takes 0.4 to 0.6 dB from Cin/Cf and the drawn network adds about
* 4 fF of wiring across Cf. The extracted gain then sits near 20 dB.
Xcf inm out cap_cmim w=11.07u l=11.07u

* RESET PATH
* The path is centred near 0.55 MOhm because the corners of rhigh and its
* -2300 ppm/K spread it from 0.37 to 0.75 MOhm.
Xreset inm reset vss rhigh w=0.5u l=170u
Xswitch_n reset rst out vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xswitch_p reset rst_b out vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xinverter_n rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xinverter_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xantenna rst vdd dpantenna w=0.78u l=0.78u ; rst reaches only gates

* DC PATH ACROSS CF
Xdiode ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xsink replica_gate ibias vss vss sg13_lv_nmos w=0.3u l=30u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; about 4 nA
* The element is one finger of the 60-finger replica, both with source and
* bulk on out. Near zero V_DS its conductance is the replica current over
* 60 VT, about 0.3 to 0.55 GOhm independent of V_T.
Xreplica replica_gate replica_gate out out sg13_lv_pmos w=18u l=8u ng=60 as=5.22p ad=5.22p ps=70.8u pd=70.8u
Xdc_element inm replica_gate out out sg13_lv_pmos w=0.3u l=8u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* The element saturates near 70 pA when out is far above inm, so this
* diode takes over and shortens an overload with reset low.
Xclamp inm inm out out sg13_lv_pmos w=0.15u l=5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

.ends feedback
