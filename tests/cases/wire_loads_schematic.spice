* core of two leaves, as the schematic netlist for the wire-load tests
.subckt core ifp d1p lgp outp vdd vss
xgm ifp d1p vdd vss gm_stage
xquad d1p lgp outp vdd vss quad
.ends core
.subckt gm_stage ifp d1p vdd vss
XM1 d1p ifp vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM9 vss d1p fsp fsp sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XRF1 fsp ifp vss rsil w=2e-6 l=40e-6 m=1 b=0
.ends
.subckt quad d1p lgp outp vdd vss
XM3 outp lgp d1p vss sg13_lv_nmos w=10u l=0.18u ng=2 m=1
XRL1 vdd outp vss rsil w=4e-6 l=80e-6 m=1 b=0
.ends
