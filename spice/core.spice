* core: transconductor, injection and quad (the drawn core)

.subckt core ifp ifn d1p d1n fgp fgn lgp lgn outp outn pb_fb nb_ls pb_inj vdd vss
xgm ifp ifn d1p d1n fgp fgn pb_fb nb_ls vdd vss gm_stage
xinj d1p d1n pb_inj vdd injection
xquad d1p d1n lgp lgn outp outn vdd vss quad
.ends core
