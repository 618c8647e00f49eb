* COLUMN SELECTS
* The select lines reach the rows through the same kit buffers that the controller uses.
* A deck selects one column with selected, or sets column_slot to step through the eight
* columns in slots of that length, column 0 first and from the operating point on.
.param selected=3 column_slot=0
.param sequence={column_slot > 0}
.param hold={sequence*(column_slot - 1n) + 1 - sequence}
.param frame={sequence*8*column_slot + 2 - 2*sequence}
vsel0 sel0_in 0 pulse({(sequence + (1 - sequence)*(selected==0))*vdd} {(1 - sequence)*(selected==0)*vdd}
+ {column_slot} 1n 1n {sequence*7*column_slot + 1 - sequence} {frame})
vsel1 sel1_in 0 pulse({(1 - sequence)*(selected==1)*vdd} {(sequence + (1 - sequence)*(selected==1))*vdd}
+ {1*column_slot} 1n 1n {hold} {frame})
vsel2 sel2_in 0 pulse({(1 - sequence)*(selected==2)*vdd} {(sequence + (1 - sequence)*(selected==2))*vdd}
+ {2*column_slot} 1n 1n {hold} {frame})
vsel3 sel3_in 0 pulse({(1 - sequence)*(selected==3)*vdd} {(sequence + (1 - sequence)*(selected==3))*vdd}
+ {3*column_slot} 1n 1n {hold} {frame})
vsel4 sel4_in 0 pulse({(1 - sequence)*(selected==4)*vdd} {(sequence + (1 - sequence)*(selected==4))*vdd}
+ {4*column_slot} 1n 1n {hold} {frame})
vsel5 sel5_in 0 pulse({(1 - sequence)*(selected==5)*vdd} {(sequence + (1 - sequence)*(selected==5))*vdd}
+ {5*column_slot} 1n 1n {hold} {frame})
vsel6 sel6_in 0 pulse({(1 - sequence)*(selected==6)*vdd} {(sequence + (1 - sequence)*(selected==6))*vdd}
+ {6*column_slot} 1n 1n {hold} {frame})
vsel7 sel7_in 0 pulse({(1 - sequence)*(selected==7)*vdd} {(sequence + (1 - sequence)*(selected==7))*vdd}
+ {7*column_slot} 1n 1n {hold} {frame})
xbsel0 sel0 sel0_in vdd 0 sg13g2_buf_2
xbsel1 sel1 sel1_in vdd 0 sg13g2_buf_2
xbsel2 sel2 sel2_in vdd 0 sg13g2_buf_2
xbsel3 sel3 sel3_in vdd 0 sg13g2_buf_2
xbsel4 sel4 sel4_in vdd 0 sg13g2_buf_2
xbsel5 sel5 sel5_in vdd 0 sg13g2_buf_2
xbsel6 sel6 sel6_in vdd 0 sg13g2_buf_2
xbsel7 sel7 sel7_in vdd 0 sg13g2_buf_2
