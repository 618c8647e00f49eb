* loop gain of the amplifying and reset loops with the row load
.include supply.spice
.include drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SLICE WITH THE LOOP BROKEN AT THE OTA OUTPUT
* These lines repeat circuits/readout.spice with the channel of circuits/channel.spice
* written out and the probe between the OTA and the out net. Change them together.
xbias iref start vbp vbc vcm vdd 0 bias
xlegs iref ibias_ota ibias_fb ibias_inj vdd 0 legs
xcore row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbc vdd 0 core
xinj row inj ibias_inj vdd 0 injector
xfb row inm out rst ibias_fb vdd 0 feedback
xota vcm_local inm ota_out ibias_ota start vdd 0 ota
Xvcm_isolation vcm vcm_local 0 rhigh w=0.5u l=2200u
Xvcm_local_cap1 vcm_local 0 cap_cmim w=58u l=58u
Xvcm_local_cap2 vcm_local 0 cap_cmim w=58u l=58u
Xvcm_start_n vcm start vcm_local 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xvcm_start_p vcm start_n vcm_local vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xstart_inverter_n start_n start 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xstart_inverter_p start_n start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwvbp vbp 0 cparasitic c=30f
xwvbc vbc 0 cparasitic c=30f
xwvcm vcm 0 cparasitic c=20f
xwchannel_row row 0 cparasitic c=12f
xwchannel_out out 0 cparasitic c=65f
xwchannel_inj inj 0 cparasitic c=140f
xwchannel_rst rst 0 cparasitic c=26f
xwchannel_vbp vbp 0 cparasitic c=41f
xwchannel_vbc vbc 0 cparasitic c=40f
xwchannel_vcm vcm 0 cparasitic c=16f
xwchannel_start start 0 cparasitic c=36f
xwchannel_ibias_ota ibias_ota 0 cparasitic c=21f
xwchannel_ibias_fb ibias_fb 0 cparasitic c=36f
xwchannel_ibias_inj ibias_inj 0 cparasitic c=49f

* TIAN PROBE
vprobe out ota_out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* MODE
.param reset_on=0
vrst rst_in 0 {vdd*reset_on}
vinj inj_in 0 0

.control
save out ota_out vcm vprobe#branch
set margin_amplifying = 0
set margin_reset = 0
foreach mode 0 1
  if $mode = 1
    alterparam reset_on=1
    reset
  end
  op
  let offset_mv = 1000*(v(out) - v(vcm))
  print offset_mv
  if abs(offset_mv) > 50
    echo "ERROR: out is $&offset_mv mV from vcm at the operating point (loop $mode)"
  end

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1k 2g
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 2g
  let v1 = {$voltage_run}.v(out)
  let i1 = {$voltage_run}.i(vprobe)
  let loop_gain = -1/(1 - 1/(2*(i1*v(out) - v1*i(vprobe)) + v1 + i(vprobe)))
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac crossover_hz when loop_db=0 fall=last
  meas ac crossover_phase find loop_phase when loop_db=0 fall=last
  let margin = 180 + crossover_phase - 360*ceil(crossover_phase/360)
  if $mode = 0
    echo "margin_amplifying_deg = $&margin"
    set margin_amplifying = "$&margin"
  else
    echo "margin_reset_deg = $&margin"
    set margin_reset = "$&margin"
  end
end
let phase_margin_deg = $margin_amplifying
if $margin_reset < $margin_amplifying
  let phase_margin_deg = $margin_reset
end
print phase_margin_deg
.endc
