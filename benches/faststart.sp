* fast-start switch leakage
.include slice.spice
.include drive.spice
.include ../circuits/readout.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* IMAGING MODE
vrst rst_in 0 0
vinj inj_in 0 0
.csparam supply={vdd}

.control
* LEAKAGE
* Device currents exist only on the schematic, where each switch keeps its name. Each switch
* is open at the operating point, and its current into the filter node is that of its
* source terminal, which holds the junction, channel and gate-edge leakage together.
op
let vbp_leak_pa = 1e12*abs(@n.xdut.xbias.xvbp_start.nsg13_lv_nmos[ise])
let vbc_leak_pa = 1e12*abs(@n.xdut.xbias.xvbc_start.nsg13_lv_nmos[ise])
let local_vcm_leak_pa = 1e12*abs(@n.xdut.xchannel.xvcm_start_n.nsg13_lv_nmos[ise] + @n.xdut.xchannel.xvcm_start_p.nsg13_lv_pmos[ise])
let ota_leak_pa = 1e12*abs(@n.xdut.xchannel.xota.xfilter_start.nsg13_lv_nmos[ise])
print vbp_leak_pa vbc_leak_pa local_vcm_leak_pa ota_leak_pa
.endc
