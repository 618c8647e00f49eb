* loop gain of every channel's amplifying and reset loops with its row load
.include supply.spice
.include array_drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ARRAY WITH EVERY LOOP BROKEN AT ITS OTA OUTPUT
* These lines repeat circuits/array.spice with each channel of circuits/channel.spice written
* out, its own elements and nets suffixed by the channel, and a probe between each OTA and
* its out net. Change them together with the array and the channel.
xbias iref start vbp vbc vcm vdd 0 bias
xlegs0 iref ibias_ota0 ibias_fb0 ibias_inj0 vdd 0 legs
xlegs1 iref ibias_ota1 ibias_fb1 ibias_inj1 vdd 0 legs
xlegs2 iref ibias_ota2 ibias_fb2 ibias_inj2 vdd 0 legs
xlegs3 iref ibias_ota3 ibias_fb3 ibias_inj3 vdd 0 legs
xdrive_sel0 sel0_line sel0 vdd 0 sg13g2_buf_4
xdrive_sel1 sel1_line sel1 vdd 0 sg13g2_buf_4
xdrive_sel2 sel2_line sel2 vdd 0 sg13g2_buf_4
xdrive_sel3 sel3_line sel3 vdd 0 sg13g2_buf_4
xdrive_sel4 sel4_line sel4 vdd 0 sg13g2_buf_4
xdrive_sel5 sel5_line sel5 vdd 0 sg13g2_buf_4
xdrive_sel6 sel6_line sel6 vdd 0 sg13g2_buf_4
xdrive_sel7 sel7_line sel7 vdd 0 sg13g2_buf_4
xdrive_rst rst_line rst vdd 0 sg13g2_buf_4

* CHANNEL 0
xcore_0 row0 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line vbp vbc vdd 0 core
xinj_0 row0 inj0 ibias_inj0 vdd 0 injector
xfb_0 row0 inm_0 out rst_line ibias_fb0 vdd 0 feedback
xota_0 vcm_local_0 inm_0 ota_out_0 ibias_ota0 start vdd 0 ota
Xvcm_isolation_0 vcm vcm_local_0 0 rhigh w=0.5u l=2200u
Xvcm_local_cap1_0 vcm_local_0 0 cap_cmim w=58u l=58u
Xvcm_local_cap2_0 vcm_local_0 0 cap_cmim w=58u l=58u
Xvcm_start_n_0 vcm start vcm_local_0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xvcm_start_p_0 vcm start_n_0 vcm_local_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xstart_inverter_n_0 start_n_0 start 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xstart_inverter_p_0 start_n_0 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
vprobe_0 out ota_out_0 dc 0 ac 0
iprobe_0 0 out dc 0 ac 0

* CHANNEL 1
xcore_1 row1 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line vbp vbc vdd 0 core
xinj_1 row1 inj1 ibias_inj1 vdd 0 injector
xfb_1 row1 inm_1 out1 rst_line ibias_fb1 vdd 0 feedback
xota_1 vcm_local_1 inm_1 ota_out_1 ibias_ota1 start vdd 0 ota
Xvcm_isolation_1 vcm vcm_local_1 0 rhigh w=0.5u l=2200u
Xvcm_local_cap1_1 vcm_local_1 0 cap_cmim w=58u l=58u
Xvcm_local_cap2_1 vcm_local_1 0 cap_cmim w=58u l=58u
Xvcm_start_n_1 vcm start vcm_local_1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xvcm_start_p_1 vcm start_n_1 vcm_local_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xstart_inverter_n_1 start_n_1 start 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xstart_inverter_p_1 start_n_1 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
vprobe_1 out1 ota_out_1 dc 0 ac 0
iprobe_1 0 out1 dc 0 ac 0

* CHANNEL 2
xcore_2 row2 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line vbp vbc vdd 0 core
xinj_2 row2 inj2 ibias_inj2 vdd 0 injector
xfb_2 row2 inm_2 out2 rst_line ibias_fb2 vdd 0 feedback
xota_2 vcm_local_2 inm_2 ota_out_2 ibias_ota2 start vdd 0 ota
Xvcm_isolation_2 vcm vcm_local_2 0 rhigh w=0.5u l=2200u
Xvcm_local_cap1_2 vcm_local_2 0 cap_cmim w=58u l=58u
Xvcm_local_cap2_2 vcm_local_2 0 cap_cmim w=58u l=58u
Xvcm_start_n_2 vcm start vcm_local_2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xvcm_start_p_2 vcm start_n_2 vcm_local_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xstart_inverter_n_2 start_n_2 start 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xstart_inverter_p_2 start_n_2 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
vprobe_2 out2 ota_out_2 dc 0 ac 0
iprobe_2 0 out2 dc 0 ac 0

* CHANNEL 3
xcore_3 row3 sel0_line sel1_line sel2_line sel3_line sel4_line sel5_line sel6_line sel7_line vbp vbc vdd 0 core
xinj_3 row3 inj3 ibias_inj3 vdd 0 injector
xfb_3 row3 inm_3 out3 rst_line ibias_fb3 vdd 0 feedback
xota_3 vcm_local_3 inm_3 ota_out_3 ibias_ota3 start vdd 0 ota
Xvcm_isolation_3 vcm vcm_local_3 0 rhigh w=0.5u l=2200u
Xvcm_local_cap1_3 vcm_local_3 0 cap_cmim w=58u l=58u
Xvcm_local_cap2_3 vcm_local_3 0 cap_cmim w=58u l=58u
Xvcm_start_n_3 vcm start vcm_local_3 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xvcm_start_p_3 vcm start_n_3 vcm_local_3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xstart_inverter_n_3 start_n_3 start 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xstart_inverter_p_3 start_n_3 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
vprobe_3 out3 ota_out_3 dc 0 ac 0
iprobe_3 0 out3 dc 0 ac 0
xwvbp0 vbp 0 cparasitic c=30f
xwvbc0 vbc 0 cparasitic c=30f
xwvcm0 vcm 0 cparasitic c=20f
xwvbp1 vbp 0 cparasitic c=30f
xwvbc1 vbc 0 cparasitic c=30f
xwvcm1 vcm 0 cparasitic c=20f
xwvbp2 vbp 0 cparasitic c=30f
xwvbc2 vbc 0 cparasitic c=30f
xwvcm2 vcm 0 cparasitic c=20f
xwvbp3 vbp 0 cparasitic c=30f
xwvbc3 vbc 0 cparasitic c=30f
xwvcm3 vcm 0 cparasitic c=20f
xwchannel0_row row0 0 cparasitic c=12f
xwchannel0_out out 0 cparasitic c=65f
xwchannel0_inj inj0 0 cparasitic c=140f
xwchannel0_rst rst_line 0 cparasitic c=26f
xwchannel0_vbp vbp 0 cparasitic c=41f
xwchannel0_vbc vbc 0 cparasitic c=40f
xwchannel0_vcm vcm 0 cparasitic c=16f
xwchannel0_start start 0 cparasitic c=36f
xwchannel0_ibias_ota ibias_ota0 0 cparasitic c=21f
xwchannel0_ibias_fb ibias_fb0 0 cparasitic c=36f
xwchannel0_ibias_inj ibias_inj0 0 cparasitic c=49f
xwchannel1_row row1 0 cparasitic c=12f
xwchannel1_out out1 0 cparasitic c=65f
xwchannel1_inj inj1 0 cparasitic c=140f
xwchannel1_rst rst_line 0 cparasitic c=26f
xwchannel1_vbp vbp 0 cparasitic c=41f
xwchannel1_vbc vbc 0 cparasitic c=40f
xwchannel1_vcm vcm 0 cparasitic c=16f
xwchannel1_start start 0 cparasitic c=36f
xwchannel1_ibias_ota ibias_ota1 0 cparasitic c=21f
xwchannel1_ibias_fb ibias_fb1 0 cparasitic c=36f
xwchannel1_ibias_inj ibias_inj1 0 cparasitic c=49f
xwchannel2_row row2 0 cparasitic c=12f
xwchannel2_out out2 0 cparasitic c=65f
xwchannel2_inj inj2 0 cparasitic c=140f
xwchannel2_rst rst_line 0 cparasitic c=26f
xwchannel2_vbp vbp 0 cparasitic c=41f
xwchannel2_vbc vbc 0 cparasitic c=40f
xwchannel2_vcm vcm 0 cparasitic c=16f
xwchannel2_start start 0 cparasitic c=36f
xwchannel2_ibias_ota ibias_ota2 0 cparasitic c=21f
xwchannel2_ibias_fb ibias_fb2 0 cparasitic c=36f
xwchannel2_ibias_inj ibias_inj2 0 cparasitic c=49f
xwchannel3_row row3 0 cparasitic c=12f
xwchannel3_out out3 0 cparasitic c=65f
xwchannel3_inj inj3 0 cparasitic c=140f
xwchannel3_rst rst_line 0 cparasitic c=26f
xwchannel3_vbp vbp 0 cparasitic c=41f
xwchannel3_vbc vbc 0 cparasitic c=40f
xwchannel3_vcm vcm 0 cparasitic c=16f
xwchannel3_start start 0 cparasitic c=36f
xwchannel3_ibias_ota ibias_ota3 0 cparasitic c=21f
xwchannel3_ibias_fb ibias_fb3 0 cparasitic c=36f
xwchannel3_ibias_inj ibias_inj3 0 cparasitic c=49f
xwvbp_column vbp 0 cparasitic c=77f
xwvbc_column vbc 0 cparasitic c=77f
xwvcm_column vcm 0 cparasitic c=51f
xwiref_column iref 0 cparasitic c=51f
xwsel0 sel0_line 0 cparasitic c=72f
xwsel1 sel1_line 0 cparasitic c=72f
xwsel2 sel2_line 0 cparasitic c=72f
xwsel3 sel3_line 0 cparasitic c=72f
xwsel4 sel4_line 0 cparasitic c=72f
xwsel5 sel5_line 0 cparasitic c=72f
xwsel6 sel6_line 0 cparasitic c=72f
xwsel7 sel7_line 0 cparasitic c=72f
xwrst rst_line 0 cparasitic c=72f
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

* MODE
.param reset_on=0
vrst rst_in 0 {vdd*reset_on}
vinj0 inj0_in 0 0
vinj1 inj1_in 0 0
vinj2 inj2_in 0 0
vinj3 inj3_in 0 0

.control
save out out1 out2 out3 vcm vprobe_0#branch vprobe_1#branch vprobe_2#branch vprobe_3#branch
setplot new
set margins = $curplot
let amplifying = vector(4)
let resetting = vector(4)
foreach mode 0 1
  if $mode = 1
    alterparam reset_on=1
    reset
  end
  op
  let outputs = vector(4)
  let outputs[0] = v(out)
  let outputs[1] = v(out1)
  let outputs[2] = v(out2)
  let outputs[3] = v(out3)
  let offsets = 1000*(outputs - v(vcm))
  foreach channel 0 1 2 3
    let offset_mv = offsets[$channel]
    print offset_mv
    if abs(offset_mv) > 50
      echo "ERROR: out of channel $channel is $&offset_mv mV from vcm at the operating point (loop $mode)"
    end
  end

  * TIAN PROBE, ONE CHANNEL AT A TIME
  set output = out
  foreach channel 0 1 2 3
    if $channel > 0
      set output = out{$channel}
    end
    alter vprobe_$channel acmag=1
    ac dec 40 1k 2g
    set voltage_run = $curplot
    alter vprobe_$channel acmag=0
    alter iprobe_$channel acmag=1
    ac dec 40 1k 2g
    alter iprobe_$channel acmag=0
    let v1 = {$voltage_run}.v($output)
    let i1 = {$voltage_run}.i(vprobe_$channel)
    let v2 = v($output)
    let i2 = i(vprobe_$channel)
    let loop_gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    meas ac crossover_hz when loop_db=0 fall=last
    meas ac crossover_phase find loop_phase when loop_db=0 fall=last
    let margin = 180 + crossover_phase - 360*ceil(crossover_phase/360)
    if $mode = 0
      echo "margin_amplifying_deg = $&margin"
      let {$margins}.amplifying[$channel] = margin
    else
      echo "margin_reset_deg = $&margin"
      let {$margins}.resetting[$channel] = margin
    end
  end
end

* LOWER LOOP OF EACH CHANNEL
setplot $margins
foreach channel 0 1 2 3
  let phase_margin_deg = amplifying[$channel]
  if resetting[$channel] < amplifying[$channel]
    let phase_margin_deg = resetting[$channel]
  end
  print phase_margin_deg
end
.endc
