.subckt controller clk rst_n scan long_read inj_rows0 inj_rows1 inj_rows2 inj_rows3 addr0 addr1 addr2
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 amp_rst inj0 inj1 inj2 inj3 start measure busy
+ pixel0 pixel1 pixel2 vdd vss

* LOGIC INPUTS
* Both thresholds sit at vdd/2. A band between them makes the bridge pass X
* mid-edge, and Icarus then counts 0-X and X-1 as two rising clock edges.
Ain [clk rst_n scan long_read inj_rows3 inj_rows2 inj_rows1 inj_rows0 addr2 addr1 addr0]
+ [clk_d rst_n_d scan_d long_read_d inj_rows3_d inj_rows2_d inj_rows1_d inj_rows0_d addr2_d addr1_d addr0_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
* The input vector takes the Verilog inputs in declaration order and the
* output vector the outputs, each bus MSB first:
* in  = clk rst_n scan long_read inj_rows[3]..inj_rows[0] addr[2] addr[1] addr[0]
* out = sel[7]..sel[0] amp_rst inj[3]..inj[0] start pixel[2] pixel[1] pixel[0] measure busy
* A deck that starts with rst_n low gets no reset event at time zero, so
* every output, sel0 and start included, stays low until the first rising
* clock edge.
Actrl [clk_d rst_n_d scan_d long_read_d inj_rows3_d inj_rows2_d inj_rows1_d inj_rows0_d
+ addr2_d addr1_d addr0_d]
+ [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d amp_rst_d inj3_d inj2_d inj1_d inj0_d
+ start_d pixel2_d pixel1_d pixel0_d measure_d busy_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scan_ctrl.vvp"] delay=10p

* LOGIC OUTPUTS
Aout [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d amp_rst_d inj3_d inj2_d inj1_d inj0_d start_d]
+ [sel7_a sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a amp_rst_a inj3_a inj2_a inj1_a inj0_a start_a] ctrl_out
Amon [pixel2_d pixel1_d pixel0_d measure_d busy_d] [pixel2 pixel1 pixel0 measure busy] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* SWITCH GATE DRIVERS
Xsel0 sel0 sel0_a vdd vss sg13g2_buf_2
Xsel1 sel1 sel1_a vdd vss sg13g2_buf_2
Xsel2 sel2 sel2_a vdd vss sg13g2_buf_2
Xsel3 sel3 sel3_a vdd vss sg13g2_buf_2
Xsel4 sel4 sel4_a vdd vss sg13g2_buf_2
Xsel5 sel5 sel5_a vdd vss sg13g2_buf_2
Xsel6 sel6 sel6_a vdd vss sg13g2_buf_2
Xsel7 sel7 sel7_a vdd vss sg13g2_buf_2
Xamp_rst amp_rst amp_rst_a vdd vss sg13g2_buf_2
Xinj0 inj0 inj0_a vdd vss sg13g2_buf_2
Xinj1 inj1 inj1_a vdd vss sg13g2_buf_2
Xinj2 inj2 inj2_a vdd vss sg13g2_buf_2
Xinj3 inj3 inj3_a vdd vss sg13g2_buf_2
Xstart start start_a vdd vss sg13g2_buf_2
.ends
