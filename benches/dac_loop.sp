* dac_loop: trim DAC mirror amplifier loop gain (MT1 to MT5, CT, MND), Middlebrook double injection at MND's gate

.include ports.inc
.include probed_mixer.inc

* code 16 and calibration off, from ports.inc; the LO sources give 0 V at the operating point
vsupply vdd 0 {vdd}

.control
set num_threads=1
set filetype=binary
save frequency v(nb_mnd) v(nb_dac) i(vdacloop)
alterparam dac_vac=1
alterparam dac_iac=0
reset
* the IF sources' AC drive would add to the injected response, so it is taken off
alter vifp acmag=0
alter vifn acmag=0
ac dec 40 1k 10g
write dac_loop_voltage.raw
destroy
alterparam dac_vac=0
alterparam dac_iac=1
reset
alter vifp acmag=0
alter vifn acmag=0
ac dec 40 1k 10g
write dac_loop_current.raw
.endc
