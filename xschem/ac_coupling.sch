v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/ac_coupling.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=lop}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=lon}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=lgp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=lgn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=rfp}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=rfn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vlo_p}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vlo_n}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
T {LO coupling} -60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -420 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -450 0 0 {name=l1 lab=lgp}
C {lab_pin.sym} 0 -390 0 0 {name=l2 lab=lop}
T {1.35 pF, 0.73 dB gate-swing loss at 5.5 GHz} 40 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -420 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -450 0 0 {name=l3 lab=lgn}
C {lab_pin.sym} 600 -390 0 0 {name=l4 lab=lon}
T {matches C1} 640 -430 0 0 0.2 0.2 {}
T {Gate bias} -60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l5 lab=vlo_p}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=lgp}
T {2 kohm into the bypass, gate mean settles in about 3 ns} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=R2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l7 lab=vlo_n}
C {lab_pin.sym} 600 -90 0 0 {name=l8 lab=lgn}
T {matches R1} 640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=C9 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -150 0 0 {name=l9 lab=vlo_p}
C {lab_pin.sym} 300 -90 0 0 {name=l10 lab=vss}
T {1.94 pF bypass of the LO bias} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -120 0 0 {name=C10 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 0 {name=l11 lab=vlo_n}
C {lab_pin.sym} 900 -90 0 0 {name=l12 lab=vss}
T {matches C9} 940 -130 0 0 0.2 0.2 {}
T {RF output coupling} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C3 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 0 210 0 0 {name=l14 lab=rfp}
T {3.04 pF, 0.16 dB series loss at 6 GHz} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=C4 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 150 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 600 210 0 0 {name=l16 lab=rfn}
T {matches C3} 640 170 0 0 0.2 0.2 {}
T {Wire loads} 1260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -420 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -450 0 0 {name=l17 lab=lgp}
C {lab_pin.sym} 1300 -390 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -420 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -450 0 0 {name=l19 lab=lgn}
C {lab_pin.sym} 1500 -390 0 0 {name=l20 lab=vss}
T {MIM top plate and routing to two switch gates} 1260 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 180 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 150 0 0 {name=l21 lab=rfp}
C {lab_pin.sym} 1300 210 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 180 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 150 0 0 {name=l23 lab=rfn}
C {lab_pin.sym} 1500 210 0 0 {name=l24 lab=vss}
T {MIM bottom plate and wide route to the pad} 1260 240 0 0 0.2 0.2 {}
