* LOGIC DRIVE
* Bench logic reaches the array through the same kit buffers that the controller uses.
.include columns.spice
xbrst rst rst_in vdd 0 sg13g2_buf_2
xbinj0 inj0 inj0_in vdd 0 sg13g2_buf_2
xbinj1 inj1 inj1_in vdd 0 sg13g2_buf_2
xbinj2 inj2 inj2_in vdd 0 sg13g2_buf_2
xbinj3 inj3 inj3_in vdd 0 sg13g2_buf_2
vstart start_in 0 0
xbstart start start_in vdd 0 sg13g2_buf_2

* NEXT STAGES
* Channel 0 drives the net out, which carries the next-stage load of supply.spice.
xload1 out1 0 cap_cmim w=25.6u l=25.6u
xload2 out2 0 cap_cmim w=25.6u l=25.6u
xload3 out3 0 cap_cmim w=25.6u l=25.6u
