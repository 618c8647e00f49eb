.subckt legs iref ibias_ota ibias_fb ibias_inj vdd vss

* OTA LEG
Xota_res vdd ota_top vss rppd w=2u l=69.7u
Xota_mos ibias_ota iref ota_top vdd sg13_lv_pmos w=132u l=2u ng=40 as=38.3p ad=38.3p ps=287u pd=287u ; 20 uA, twice the reference

* FEEDBACK LEG
Xfb_res vdd fb_top vss rppd w=0.5u l=348.5u
Xfb_mos ibias_fb iref fb_top vdd sg13_lv_pmos w=6.6u l=2u ng=2 as=1.91p ad=1.91p ps=14.4u pd=14.4u ; 1 uA

* INJECTOR LEG
Xinj_res vdd inj_top vss rppd w=0.5u l=348.5u
Xinj_mos ibias_inj iref inj_top vdd sg13_lv_pmos w=6.6u l=2u ng=2 as=1.91p ad=1.91p ps=14.4u pd=14.4u ; 1 uA, ten times the injector's 100 nA

.ends legs
