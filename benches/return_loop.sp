* return_loop: loop gain of the return loop (MH1 to MH5, CH, the nb_ls mirrors), Middlebrook double injection at the M13/M14 gates, common-mode servo closed

.include ports.inc
.include probed_mixer.inc

vsupply vdd 0 {vdd}

.control
set num_threads=1
set filetype=binary
op
let d1_offset_mv = 1000 * (v(xbias.d1cm) - v(xbias.d1r))
print d1_offset_mv
destroy
save frequency v(nb_ls_gate) v(nb_ls) i(vreturn)
alterparam return_vac=1
alterparam return_iac=0
reset
alter vifp acmag=0
alter vifn acmag=0
ac dec 40 1k 10g
write return_loop_voltage.raw
destroy
alterparam return_vac=0
alterparam return_iac=1
reset
alter vifp acmag=0
alter vifn acmag=0
ac dec 40 1k 10g
write return_loop_current.raw
.endc
