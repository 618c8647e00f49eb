.include ../circuits/channel.spice

.subckt array iref start row0 row1 row2 row3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst
+ inj0 inj1 inj2 inj3 out0 out1 out2 out3 vdd vss

* BIAS COLUMN
* The column sits at the rows' pin end, with the bias block beside channel 0. Each
* channel's legs are placed beside it, so only the iref gate line runs the column.
xbias iref start vbp vbc vcm vdd vss bias
xlegs0 iref ibias_ota0 ibias_fb0 ibias_inj0 vdd vss legs
xlegs1 iref ibias_ota1 ibias_fb1 ibias_inj1 vdd_column1 vss legs
xlegs2 iref ibias_ota2 ibias_fb2 ibias_inj2 vdd_column2 vss legs
xlegs3 iref ibias_ota3 ibias_fb3 ibias_inj3 vdd_column3 vss legs

* COLUMN LINE DRIVERS
* sel0..7 and rst each reach four rows, so each gets its own buffer at the column foot.
xdrive_sel0 sel0_line sel0 vdd vss sg13g2_buf_4
xdrive_sel1 sel1_line sel1 vdd vss sg13g2_buf_4
xdrive_sel2 sel2_line sel2 vdd vss sg13g2_buf_4
xdrive_sel3 sel3_line sel3 vdd vss sg13g2_buf_4
xdrive_sel4 sel4_line sel4 vdd vss sg13g2_buf_4
xdrive_sel5 sel5_line sel5 vdd vss sg13g2_buf_4
xdrive_sel6 sel6_line sel6 vdd vss sg13g2_buf_4
xdrive_sel7 sel7_line sel7 vdd vss sg13g2_buf_4
xdrive_rst rst_line rst vdd vss sg13g2_buf_4

* CHANNELS
* Stacked at the 170 um antenna pitch, channel 0 next to the bias block.
xchannel0 row0 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line
+ vbp vbc vcm ibias_ota0 ibias_fb0 ibias_inj0 start rst_line inj0 out0 vdd_channel0 vss channel
xchannel1 row1 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line
+ vbp vbc vcm ibias_ota1 ibias_fb1 ibias_inj1 start rst_line inj1 out1 vdd_channel1 vss channel
xchannel2 row2 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line
+ vbp vbc vcm ibias_ota2 ibias_fb2 ibias_inj2 start rst_line inj2 out2 vdd_channel2 vss channel
xchannel3 row3 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line
+ vbp vbc vcm ibias_ota3 ibias_fb3 ibias_inj3 start rst_line inj3 out3 vdd_channel3 vss channel

* VDD RAIL
* The extraction is capacitance only, so the rail's series resistance is written in here at
* the process specification's highest sheet resistance (section 2.13). The column trunk is
* TopMetal2, 25 um wide, 14.5 mOhm/sq: 6.8 squares and 99 mOhm per 170 um pitch. Each
* channel's branch from the column is TopMetal1, 20 um wide and 200 um long, 21 mOhm/sq:
* 10 squares and 210 mOhm. The supply enters at the column foot beside channel 0.
rcolumn1 vdd vdd_column1 0.099
rcolumn2 vdd_column1 vdd_column2 0.099
rcolumn3 vdd_column2 vdd_column3 0.099
rbranch0 vdd vdd_channel0 0.21
rbranch1 vdd_column1 vdd_channel1 0.21
rbranch2 vdd_column2 vdd_channel2 0.21
rbranch3 vdd_column3 vdd_channel3 0.21

* CHANNEL WIRING
* Each of the four channels, as in the slice.
* What the drawn channel's extraction adds on its ports beyond its four blocks' own
* (scripts/wiring_loads.py), rounded up. inm (1.1 fF) and vcm_local (48 fF) are inside the
* channel, and a load there would fail the channel's LVS, so they carry none.
xwchannel0_row row0 vss cparasitic c=12f
xwchannel0_out out0 vss cparasitic c=65f
xwchannel0_inj inj0 vss cparasitic c=140f
xwchannel0_rst rst_line vss cparasitic c=26f
xwchannel0_vbp vbp vss cparasitic c=41f
xwchannel0_vbc vbc vss cparasitic c=40f
xwchannel0_vcm vcm vss cparasitic c=16f
xwchannel0_start start vss cparasitic c=36f
xwchannel0_ibias_ota ibias_ota0 vss cparasitic c=21f
xwchannel0_ibias_fb ibias_fb0 vss cparasitic c=36f
xwchannel0_ibias_inj ibias_inj0 vss cparasitic c=49f
xwchannel1_row row1 vss cparasitic c=12f
xwchannel1_out out1 vss cparasitic c=65f
xwchannel1_inj inj1 vss cparasitic c=140f
xwchannel1_rst rst_line vss cparasitic c=26f
xwchannel1_vbp vbp vss cparasitic c=41f
xwchannel1_vbc vbc vss cparasitic c=40f
xwchannel1_vcm vcm vss cparasitic c=16f
xwchannel1_start start vss cparasitic c=36f
xwchannel1_ibias_ota ibias_ota1 vss cparasitic c=21f
xwchannel1_ibias_fb ibias_fb1 vss cparasitic c=36f
xwchannel1_ibias_inj ibias_inj1 vss cparasitic c=49f
xwchannel2_row row2 vss cparasitic c=12f
xwchannel2_out out2 vss cparasitic c=65f
xwchannel2_inj inj2 vss cparasitic c=140f
xwchannel2_rst rst_line vss cparasitic c=26f
xwchannel2_vbp vbp vss cparasitic c=41f
xwchannel2_vbc vbc vss cparasitic c=40f
xwchannel2_vcm vcm vss cparasitic c=16f
xwchannel2_start start vss cparasitic c=36f
xwchannel2_ibias_ota ibias_ota2 vss cparasitic c=21f
xwchannel2_ibias_fb ibias_fb2 vss cparasitic c=36f
xwchannel2_ibias_inj ibias_inj2 vss cparasitic c=49f
xwchannel3_row row3 vss cparasitic c=12f
xwchannel3_out out3 vss cparasitic c=65f
xwchannel3_inj inj3 vss cparasitic c=140f
xwchannel3_rst rst_line vss cparasitic c=26f
xwchannel3_vbp vbp vss cparasitic c=41f
xwchannel3_vbc vbc vss cparasitic c=40f
xwchannel3_vcm vcm vss cparasitic c=16f
xwchannel3_start start vss cparasitic c=36f
xwchannel3_ibias_ota ibias_ota3 vss cparasitic c=21f
xwchannel3_ibias_fb ibias_fb3 vss cparasitic c=36f
xwchannel3_ibias_inj ibias_inj3 vss cparasitic c=49f

* BIAS LINE LOADS
* Each channel keeps the slice's 200 um branch from the column to its row mirror.
xwvbp0 vbp vss cparasitic c=30f
xwvbc0 vbc vss cparasitic c=30f
xwvcm0 vcm vss cparasitic c=20f
xwvbp1 vbp vss cparasitic c=30f
xwvbc1 vbc vss cparasitic c=30f
xwvcm1 vcm vss cparasitic c=20f
xwvbp2 vbp vss cparasitic c=30f
xwvbc2 vbc vss cparasitic c=30f
xwvcm2 vcm vss cparasitic c=20f
xwvbp3 vbp vss cparasitic c=30f
xwvbc3 vbc vss cparasitic c=30f
xwvcm3 vcm vss cparasitic c=20f
* The column trunk to the far channel is 3 x 170 um, at the branches' own rate per um
* (0.15 fF/um for vbp and vbc, 0.1 fF/um for vcm and the iref gate line).
xwvbp_column vbp vss cparasitic c=77f
xwvbc_column vbc vss cparasitic c=77f
xwvcm_column vcm vss cparasitic c=51f
xwiref_column iref vss cparasitic c=51f

* COLUMN LINE LOADS
* About 0.7 mm of Metal4, 0.5 um wide at a 1 um pitch, from the column foot across the
* four rows. The kit's Metal4 gives 8.9 aF/um2 of area and 29 aF/um of fringe per edge to
* substrate, 62 aF/um, and the sidewalls add about 24 aF/um to the neighbouring lines,
* which count as ground because they are static while a pixel is read: 60 fF. Each row's
* 22 um of Metal3 row and vss bus below adds 0.75 fF of overlap at 68 aF/um2 and about
* 2 fF of fringe, so 72 fF a line.
xwsel0 sel0_line vss cparasitic c=72f
xwsel1 sel1_line vss cparasitic c=72f
xwsel2 sel2_line vss cparasitic c=72f
xwsel3 sel3_line vss cparasitic c=72f
xwsel4 sel4_line vss cparasitic c=72f
xwsel5 sel5_line vss cparasitic c=72f
xwsel6 sel6_line vss cparasitic c=72f
xwsel7 sel7_line vss cparasitic c=72f
xwrst rst_line vss cparasitic c=72f

* COLUMN LINE TO BIAS LINE COUPLING
* Each select line leaves the column foot across the bias trunk once: a 0.5 by 1 um
* Metal4 over Metal3 crossing is 0.03 fF of area plus about 0.07 fF of fringe.
* rst also crosses the three branches of every channel on its way to the feedback
* networks, four crossings, 0.4 fF to each bias line.
xcsel0_vbp sel0_line vbp cparasitic c=0.1f
xcsel0_vbc sel0_line vbc cparasitic c=0.1f
xcsel0_vcm sel0_line vcm cparasitic c=0.1f
xcsel1_vbp sel1_line vbp cparasitic c=0.1f
xcsel1_vbc sel1_line vbc cparasitic c=0.1f
xcsel1_vcm sel1_line vcm cparasitic c=0.1f
xcsel2_vbp sel2_line vbp cparasitic c=0.1f
xcsel2_vbc sel2_line vbc cparasitic c=0.1f
xcsel2_vcm sel2_line vcm cparasitic c=0.1f
xcsel3_vbp sel3_line vbp cparasitic c=0.1f
xcsel3_vbc sel3_line vbc cparasitic c=0.1f
xcsel3_vcm sel3_line vcm cparasitic c=0.1f
xcsel4_vbp sel4_line vbp cparasitic c=0.1f
xcsel4_vbc sel4_line vbc cparasitic c=0.1f
xcsel4_vcm sel4_line vcm cparasitic c=0.1f
xcsel5_vbp sel5_line vbp cparasitic c=0.1f
xcsel5_vbc sel5_line vbc cparasitic c=0.1f
xcsel5_vcm sel5_line vcm cparasitic c=0.1f
xcsel6_vbp sel6_line vbp cparasitic c=0.1f
xcsel6_vbc sel6_line vbc cparasitic c=0.1f
xcsel6_vcm sel6_line vcm cparasitic c=0.1f
xcsel7_vbp sel7_line vbp cparasitic c=0.1f
xcsel7_vbc sel7_line vbc cparasitic c=0.1f
xcsel7_vcm sel7_line vcm cparasitic c=0.1f
xcrst_vbp rst_line vbp cparasitic c=0.4f
xcrst_vbc rst_line vbc cparasitic c=0.4f
xcrst_vcm rst_line vcm cparasitic c=0.4f

.ends array
