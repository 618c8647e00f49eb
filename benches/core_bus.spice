.subckt core row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd vss

* ROW MIRROR OUTPUT
Xmirror_res vdd mirror_top vss rppd w=1.45u l=69.7u
Xmirror_mos mirror_mid vbp mirror_top vdd sg13_lv_pmos w=95.7u l=2u ng=29 as=27.8p ad=27.8p ps=208u pd=208u
Xmirror_cascode row vbc mirror_mid vdd sg13_lv_pmos w=60.9u l=0.5u ng=29 as=17.7p ad=17.7p ps=138.6u pd=138.6u

* BUS RESISTANCE
* The drawn buses on Metal3 at the process specification's highest sheet
* resistance, 103 mOhm/sq: row 10 um wide, vss 12 um wide. The first
* pixel taps the row bus 94 um and the vss bus 101 um from the pins, and
* the others follow at 170 um.
rrow0 row row0 0.97
rrow1 row0 row1 1.75
rrow2 row1 row2 1.75
rrow3 row2 row3 1.75
rrow4 row3 row4 1.75
rrow5 row4 row5 1.75
rrow6 row5 row6 1.75
rrow7 row6 row7 1.75
rvss0 vss vss0 0.87
rvss1 vss0 vss1 1.46
rvss2 vss1 vss2 1.46
rvss3 vss2 vss3 1.46
rvss4 vss3 vss4 1.46
rvss5 vss4 vss5 1.46
rvss6 vss5 vss6 1.46
rvss7 vss6 vss7 1.46

* PIXELS
Xpixel0 row0 sel0 vss0 pixel
Xpixel1 row1 sel1 vss1 pixel
Xpixel2 row2 sel2 vss2 pixel
Xpixel3 row3 sel3 vss3 pixel
Xpixel4 row4 sel4 vss4 pixel
Xpixel5 row5 sel5 vss5 pixel
Xpixel6 row6 sel6 vss6 pixel
Xpixel7 row7 sel7 vss7 pixel

.ends core
