* LOGIC DRIVE
* Bench logic reaches the slice through the same kit buffers that the controller uses.
.param selected=3
vsel0 sel0_in 0 {vdd*(selected==0)}
vsel1 sel1_in 0 {vdd*(selected==1)}
vsel2 sel2_in 0 {vdd*(selected==2)}
vsel3 sel3_in 0 {vdd*(selected==3)}
vsel4 sel4_in 0 {vdd*(selected==4)}
vsel5 sel5_in 0 {vdd*(selected==5)}
vsel6 sel6_in 0 {vdd*(selected==6)}
vsel7 sel7_in 0 {vdd*(selected==7)}
xbsel0 sel0 sel0_in vdd 0 sg13g2_buf_2
xbsel1 sel1 sel1_in vdd 0 sg13g2_buf_2
xbsel2 sel2 sel2_in vdd 0 sg13g2_buf_2
xbsel3 sel3 sel3_in vdd 0 sg13g2_buf_2
xbsel4 sel4 sel4_in vdd 0 sg13g2_buf_2
xbsel5 sel5 sel5_in vdd 0 sg13g2_buf_2
xbsel6 sel6 sel6_in vdd 0 sg13g2_buf_2
xbsel7 sel7 sel7_in vdd 0 sg13g2_buf_2
xbrst rst rst_in vdd 0 sg13g2_buf_2
xbinj inj inj_in vdd 0 sg13g2_buf_2
vstart start_in 0 0
xbstart start start_in vdd 0 sg13g2_buf_2
