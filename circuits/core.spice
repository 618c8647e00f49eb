.subckt core row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd vss

* ROW MIRROR OUTPUT
Xmirror_res vdd mirror_top vss rppd w=1.45u l=69.7u ; sets the row noise
Xmirror_mos mirror_mid vbp mirror_top vdd sg13_lv_pmos w=95.7u l=2u ng=29 as=27.8p ad=27.8p ps=208u pd=208u ; weak inversion, low V_DSsat
Xmirror_cascode row vbc mirror_mid vdd sg13_lv_pmos w=60.9u l=0.5u ng=29 as=17.7p ad=17.7p ps=138.6u pd=138.6u ; wide for low V_DSsat

* PIXELS
Xpixel0 row sel0 vss pixel
Xpixel1 row sel1 vss pixel
Xpixel2 row sel2 vss pixel
Xpixel3 row sel3 vss pixel
Xpixel4 row sel4 vss pixel
Xpixel5 row sel5 vss pixel
Xpixel6 row sel6 vss pixel
Xpixel7 row sel7 vss pixel

* ANTENNA DIODES
* Each select reaches only gates in the block.
Xantenna0 sel0 vdd dpantenna w=0.78u l=0.78u
Xantenna1 sel1 vdd dpantenna w=0.78u l=0.78u
Xantenna2 sel2 vdd dpantenna w=0.78u l=0.78u
Xantenna3 sel3 vdd dpantenna w=0.78u l=0.78u
Xantenna4 sel4 vdd dpantenna w=0.78u l=0.78u
Xantenna5 sel5 vdd dpantenna w=0.78u l=0.78u
Xantenna6 sel6 vdd dpantenna w=0.78u l=0.78u
Xantenna7 sel7 vdd dpantenna w=0.78u l=0.78u

.ends core
