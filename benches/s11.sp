* s11: IF input match from 1 MHz to 2 GHz, quad held at the LO common mode

.include ../spice/core.spice
.include ../spice/mixer.spice
.include ports.inc

vsupply vdd 0 {vdd}
xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer

.control
set num_threads=1
set filetype=binary
save frequency v(ifp) v(ifn) i(vifp) i(vifn)
ac dec 40 1meg 2g
write s11.raw
.endc
