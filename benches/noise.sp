* noise: double-sideband noise figure, an estimate from .noise with the quad steered by the calibration sink
* ngspice has no periodic noise analysis. With the quad held on one side the stage is an amplifier
* at the IF, and an ideal commutating quad loses 10*log10(pi^2/8) = 0.91 dB of DSB signal against
* its white noise, so that figure is added.

.include ../spice/core.spice
.include ../spice/mixer.spice
.include ports.inc

vsupply vdd 0 {vdd}
xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer

.param if_emf=0 lo_emf=0 cal_enable=1 cal_direction=1

* ngspice's .noise does not run on the KLU solver that the sign-off options choose
.option sparse

.control
set num_threads=1

* output noise at the quad outputs, 500 MHz IF
noise v(xdut.outp, xdut.outn) vifp lin 1 500meg 500meg
setplot noise1
let output_noise = onoise_spectrum
set output_noise = "$&output_noise"

* source contribution: each 50 ohm source resistor through its own transfer
setplot const
ac lin 1 500meg 500meg
let gain_both = mag(v(xdut.outp) - v(xdut.outn))
let kt4r = 4 * 1.380649e-23 * 290 * 50
* both sources drive at once in the .ac; each side carries half of that differential gain
let source_noise = sqrt(kt4r * 2) * gain_both / 2
let nf_static_db = db($output_noise / source_noise)
let nf_dsb_db = nf_static_db + 0.91
print nf_static_db nf_dsb_db
.endc
