v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductor with active feedback (one half per side)} 0 -420 0 0 0.4 0.4 {}
T {Zin = (1/gm9 + RF) / (1 + A), A = gm1 x Z(d1)} 0 -380 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=ifp}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=ifn}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=d1p}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=d1n}
C {iopin.sym} 0 -220 0 0 {name=p5 lab=fgp}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=fgn}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=pb_fb}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=nb_ls}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p10 lab=vss}
T {fgp/fgn are the follower gates, tied to d1p/d1n one level up; kept apart so the loop bench can break the loop there} 0 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=d1p}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ifp}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {3.5 mA at about 0.6 V gate, gm near 40 mS; 5 um fingers} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=d1n}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=ifn}
C {lab_pin.sym} 620 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=vss}
T {matches M1} 640 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M9 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=fsp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=fgip}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=fsp}
T {follower, own n-well on its source; 1.1 mA in moderate inversion keeps |Vgs| near 0.5 V and 1/gm near 60 ohm} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=fsn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=fgin}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=fsn}
T {matches M9} 640 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M11 l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=pb_fb}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=fsp}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=vdd}
T {follower source about 2.7 mA at tt (M9 plus level shift); 48:1 of the pb_fb diode, whose current the drain control in bias sets} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M12 l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=pb_fb}
C {lab_pin.sym} 620 -170 0 0 {name=l23 lab=fsn}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdd}
T {matches M11} 640 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RF1 w=2e-6 l=30e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 lab=fsp}
C {lab_pin.sym} 1000 30 0 0 {name=l26 lab=ifp}
T {RF about 108 ohm: with 1/gm9 and A near 2 gives R0 near 50 ohm} 1020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 0 0 0 {name=RF2 w=2e-6 l=30e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=fsn}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=ifn}
T {matches RF1} 1420 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M13 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=ifp}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=nb_ls}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {level shift about 1.6 mA at tt through RF; the drain control in bias sets it so that d1 sits near vdd/4 at every corner} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M14 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l33 lab=ifn}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=nb_ls}
C {lab_pin.sym} 1420 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l36 lab=vss}
T {matches M13} 1440 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 1000 -400 0 0 {name=RG1 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l37 lab=fgp}
C {lab_pin.sym} 1000 -370 0 0 {name=l38 lab=fgip}
T {gate stop, about 150 ohm: with the follower gate it makes a pole near 2.7 GHz, so the gate draws less of the d1 ripple at twice the LO} 1020 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -400 0 0 {name=RG2 w=1e-6 l=21e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l39 lab=fgn}
C {lab_pin.sym} 1400 -370 0 0 {name=l40 lab=fgin}
T {matches RG1} 1420 -410 0 0 0.2 0.2 {}
