* gm_flat: transconductor transfer into the quad, 10 MHz against 510 MHz

* The calibration sink steers the quad to one side, so each M1 drain's signal current reaches one
* output. A large capacitor there holds the output still at AC and an ammeter reads the current.
.include ports.inc
.include probed_mixer.inc
.param cal_enable=1 cal_direction=0

cshort_p outp_load 0 1
cshort_n outn_load 0 1
vsupply vdd 0 {vdd}

.control
set num_threads=1
ac dec 40 1meg 2g
let transfer = (i(vout_n) - i(vout_p)) / (v(ifp_emf) - v(ifn_emf))
let transfer_db = db(transfer)
meas ac gm_low find transfer_db at=10meg
meas ac gm_high find transfer_db at=510meg
let flatness_db = abs(gm_low - gm_high)
print gm_low gm_high flatness_db
.endc
