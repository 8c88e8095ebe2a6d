* mixer: core, bias, trim DAC and coupling

.subckt mixer ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd vss
* the follower gates join the M1 drains here, outside the drawn core, so the loop bench can break them
xcore ifp ifn d1p d1n d1p d1n lgp lgn outp outn pb_fb nb_ls pb_inj vdd vss core
xbias vdd vss ifp ifn pb_fb pb_inj nb_ls pb_dac pc_dac vlo_p vlo_n vcm_if cal_en cal_dir d1p d1n bias
xdac t4 t3 t2 t1 t0 d1p d1n pb_dac pc_dac vdd vss trim_dac
xac lop lon lgp lgn outp outn rfp rfn vlo_p vlo_n vss ac_coupling
.ends mixer
