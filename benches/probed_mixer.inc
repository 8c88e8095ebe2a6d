* The mixer's blocks wired as in the mixer subcircuit, with probes added: Middlebrook injection
* at the follower gates, at the LO bias and at the M13/M14 gates, ammeters at the quad outputs

.param follow_vac=0 follow_iac=0 servo_vac=0 servo_iac=0 return_vac=0 return_iac=0

.include ../spice/core.spice
xcore ifp ifn d1p d1n fgp fgn lgp lgn outp outn pb_fb nb_ls_gate pb_inj vdd 0 core
vfollow_p fgp d1p dc 0 ac {follow_vac}
vfollow_n fgn d1n dc 0 ac {follow_vac} 180
ifollow_p 0 fgp dc 0 ac {follow_iac}
ifollow_n 0 fgn dc 0 ac {follow_iac} 180
vout_p outp outp_load 0
vout_n outn outn_load 0
xbias vdd 0 ifp ifn pb_fb pb_inj nb_ls pb_dac pc_dac vlo_p vlo_n vcm_if cal_en cal_dir d1p d1n bias
* the M13/M14 gates (forward side) from the return loop's nb_ls diode (return side)
vreturn nb_ls_gate nb_ls dc 0 ac {return_vac}
ireturn 0 nb_ls_gate dc 0 ac {return_iac}
vservo_p vlo_gate_p vlo_p dc 0 ac {servo_vac}
vservo_n vlo_gate_n vlo_n dc 0 ac {servo_vac}
iservo_p 0 vlo_gate_p dc 0 ac {servo_iac}
iservo_n 0 vlo_gate_n dc 0 ac {servo_iac}
xdac t4 t3 t2 t1 t0 d1p d1n pb_dac pc_dac vdd 0 trim_dac
xac lop lon lgp lgn outp_load outn_load rfp rfn vlo_gate_p vlo_gate_n 0 ac_coupling
