.subckt injector row inj ibias vdd vss

* STEERING DRIVE
Xinvert_p inj_inverted inj vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xinvert_n inj_inverted inj vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xbuffer_p inj_buffered inj_inverted vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xbuffer_n inj_buffered inj_inverted vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xantenna inj vdd dpantenna w=0.78u l=0.78u ; inj reaches only gates

* CASCODED 10 TO 1 SINK
* Diode and sink are of one 2u/40u finger, so the ratio holds at W/L = 0.1. Their area
* keeps one injector's current within 1 % sigma at ss_cold, because each row of the
* array has its own injector.
Xinput_cascode ibias ibias mirror_mid vss sg13_lv_nmos w=5u l=2u ng=5 as=1.45p ad=1.45p ps=12.9u pd=12.9u
Xinput_diode mirror_mid mirror_mid vss vss sg13_lv_nmos w=40u l=40u ng=20 as=11.6p ad=11.6p ps=91.6u pd=91.6u
Xsink sink_drain mirror_mid vss vss sg13_lv_nmos w=4u l=40u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
Xsink_cascode tail ibias sink_drain vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds the sink's V_DS

* STEERING PAIR
* The tail swings by up to 0.5 V between the row and the dump, so both switches are minimum size.
Xrow_switch row inj_buffered tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
Xdump_switch vdd inj_inverted tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
Xdummy row inj_inverted row vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u ; cancels the tail charge

.ends injector
