v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current injection into the M1 drains} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=d1p}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=d1n}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=pb_inj}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M7 l=0.3u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pb_inj}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=d1p}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {1.5 mA of the 3.5 mA in M1, so the quad keeps 2 mA; L 0.3 um for output resistance at d1; 24:1 of the bias reference} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=0.3u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=pb_inj}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=d1n}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {matches M7} 640 -10 0 0 0.2 0.2 {}
