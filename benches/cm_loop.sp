* cm_loop: common-mode servo loop gain at the LO bias, Middlebrook double injection

.include ports.inc
.include probed_mixer.inc

vsupply vdd 0 {vdd}

.control
set num_threads=1
set filetype=binary
save frequency v(vlo_gate_p) v(vlo_p) i(vservo_p)
alterparam servo_vac=1
alterparam servo_iac=0
reset
ac dec 40 1k 10g
write cm_loop_voltage.raw
destroy
alterparam servo_vac=0
alterparam servo_iac=1
reset
ac dec 40 1k 10g
write cm_loop_current.raw
.endc
