* loop: feedback loop gain at the follower gates, IF port open, Middlebrook double injection

.include ports.inc
.include probed_mixer.inc

* the DAC is lifted off at AC; with no DC current in it the operating point is unchanged
.param if_rsource=1e9

vsupply vdd 0 {vdd}

.control
set num_threads=1
set filetype=binary
save frequency v(fgp) v(d1p) i(vfollow_p)
alterparam follow_vac=1
alterparam follow_iac=0
reset
ac dec 40 10meg 100g
write loop_voltage.raw
destroy
alterparam follow_vac=0
alterparam follow_iac=1
reset
ac dec 40 10meg 100g
write loop_current.raw
.endc
