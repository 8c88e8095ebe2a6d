* gm_flat: transconductor transfer into the quad inputs, 10 MHz against 510 MHz

.include ports.inc
.include probed_mixer.inc

vsupply vdd 0 {vdd}

.control
set num_threads=1
ac dec 40 1meg 2g
let transfer = (i(vquad_p) - i(vquad_n)) / (v(ifp_emf) - v(ifn_emf))
let transfer_db = db(transfer)
meas ac gm_low find transfer_db at=10meg
meas ac gm_high find transfer_db at=510meg
let flatness_db = abs(gm_low - gm_high)
print flatness_db
.endc
