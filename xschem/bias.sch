v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: references, 1:8 replica and LO common-mode servo} -420 -760 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ifp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=ifn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=pb_fb}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=pb_inj}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=nb_ls}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=nb_dac}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vlo_p}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vlo_n}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vcm_if}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=cal_en}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=cal_dir}
T {constant-gm reference} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit side, 47 uA} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB2 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {4x MB1} 260 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=RB w=1u l=78u model=rsil body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=rb}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=vss}
T {2.18k, I = V(rb)/RB, tune by l} 580 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=vdd}
T {1:1 mirror, long L for PSRR} 900 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vdd}
T {matched to MP1} 1220 55 0 0 0.2 0.2 {}
T {start-up} -40 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=su}
C {lab_pin.sym} 20 500 0 1 {name=l22 lab=vdd}
T {weak pull-up, 1.7 uA} -60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 500 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l23 lab=su}
C {lab_pin.sym} 300 500 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 340 530 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 340 500 0 1 {name=l26 lab=vss}
T {holds su low once biased} 260 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 500 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l27 lab=pbias}
C {lab_pin.sym} 620 500 0 0 {name=l28 lab=su}
C {lab_pin.sym} 660 530 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 660 500 0 1 {name=l30 lab=vss}
T {pulls pbias low at power-up} 580 555 0 0 0.2 0.2 {}
T {core mirror references} -40 880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNF l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l31 lab=pb_fb}
C {lab_pin.sym} -20 1000 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 20 1030 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l34 lab=vss}
T {1:1 of MB1, 49 uA} -60 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MPF l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 300 1000 0 0 {name=l36 lab=pb_fb}
C {lab_pin.sym} 340 1030 0 1 {name=l37 lab=pb_fb}
C {lab_pin.sym} 340 1000 0 1 {name=l38 lab=vdd}
T {1:48 of M11} 260 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MNI l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l39 lab=pb_inj}
C {lab_pin.sym} 620 1000 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 660 1030 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l42 lab=vss}
T {5:4 of MB1, 61 uA} 580 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MPI l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l44 lab=pb_inj}
C {lab_pin.sym} 980 1030 0 1 {name=l45 lab=pb_inj}
C {lab_pin.sym} 980 1000 0 1 {name=l46 lab=vdd}
T {1:24 of M7} 900 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=MPL l=1u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1260 1000 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 1300 1030 0 1 {name=l49 lab=nb_ls}
C {lab_pin.sym} 1300 1000 0 1 {name=l50 lab=vdd}
T {about 4.3x MP1, 200 uA} 1220 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNL l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l51 lab=nb_ls}
C {lab_pin.sym} 1580 1000 0 0 {name=l52 lab=nb_ls}
C {lab_pin.sym} 1620 1030 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l54 lab=vss}
T {1:6 of M13} 1540 1055 0 0 0.2 0.2 {}
T {dac unit current, vdd/8 across an rsil} -40 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RD1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 0 1530 0 1 {name=l56 lab=div1}
T {8 equal units, 84k} -60 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1500 0 0 {name=RD2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1470 0 1 {name=l57 lab=div1}
C {lab_pin.sym} 320 1530 0 1 {name=l58 lab=div2}
T {divider unit} 260 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1500 0 0 {name=RD3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1470 0 1 {name=l59 lab=div2}
C {lab_pin.sym} 640 1530 0 1 {name=l60 lab=div3}
T {divider unit} 580 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1500 0 0 {name=RD4 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1470 0 1 {name=l61 lab=div3}
C {lab_pin.sym} 960 1530 0 1 {name=l62 lab=div4}
T {divider unit} 900 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1500 0 0 {name=RD5 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1470 0 1 {name=l63 lab=div4}
C {lab_pin.sym} 1280 1530 0 1 {name=l64 lab=div5}
T {divider unit} 1220 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=RD6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 1 {name=l65 lab=div5}
C {lab_pin.sym} 1600 1530 0 1 {name=l66 lab=div6}
T {divider unit} 1540 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1500 0 0 {name=RD7 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1470 0 1 {name=l67 lab=div6}
C {lab_pin.sym} 1920 1530 0 1 {name=l68 lab=vdac}
T {divider unit} 1860 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1500 0 0 {name=RD8 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1470 0 1 {name=l69 lab=vdac}
C {lab_pin.sym} 2240 1530 0 1 {name=l70 lab=vss}
T {divider unit} 2180 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 1780 0 0 {name=l72 lab=pbias}
C {lab_pin.sym} 20 1810 0 1 {name=l73 lab=atail}
C {lab_pin.sym} 20 1780 0 1 {name=l74 lab=vdd}
T {tail, 11 uA} -60 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1780 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1750 0 1 {name=l75 lab=atail}
C {lab_pin.sym} 300 1780 0 0 {name=l76 lab=vdac}
C {lab_pin.sym} 340 1810 0 1 {name=l77 lab=aout_b}
C {lab_pin.sym} 340 1780 0 1 {name=l78 lab=atail}
T {narrow for output headroom} 260 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1780 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1750 0 1 {name=l79 lab=atail}
C {lab_pin.sym} 620 1780 0 0 {name=l80 lab=vrdac}
C {lab_pin.sym} 660 1810 0 1 {name=l81 lab=ngdac}
C {lab_pin.sym} 660 1780 0 1 {name=l82 lab=atail}
T {matched to MA1} 580 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1780 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1750 0 1 {name=l83 lab=aout_b}
C {lab_pin.sym} 940 1780 0 0 {name=l84 lab=aout_b}
C {lab_pin.sym} 980 1810 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 980 1780 0 1 {name=l86 lab=vss}
T {mirror load} 900 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1780 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1750 0 1 {name=l87 lab=ngdac}
C {lab_pin.sym} 1260 1780 0 0 {name=l88 lab=aout_b}
C {lab_pin.sym} 1300 1810 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1300 1780 0 1 {name=l90 lab=vss}
T {matched to MA3} 1220 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1780 0 0 {name=CA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1750 0 1 {name=l91 lab=ngdac}
C {lab_pin.sym} 1600 1810 0 1 {name=l92 lab=vss}
T {150 fF, loop compensation} 1540 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1780 0 0 {name=MNR l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1750 0 1 {name=l93 lab=pdac}
C {lab_pin.sym} 1900 1780 0 0 {name=l94 lab=ngdac}
C {lab_pin.sym} 1940 1810 0 1 {name=l95 lab=vrdac}
C {lab_pin.sym} 1940 1780 0 1 {name=l96 lab=vss}
T {wide, low Vgs} 1860 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2240 1780 0 0 {name=RDAC w=1u l=104.4u model=rsil body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2240 1750 0 1 {name=l97 lab=vrdac}
C {lab_pin.sym} 2240 1810 0 1 {name=l98 lab=vss}
T {2.9k, sets 12 uA units, tune by l} 2180 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MPD l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 2060 0 0 {name=l100 lab=pdac}
C {lab_pin.sym} 20 2090 0 1 {name=l101 lab=pdac}
C {lab_pin.sym} 20 2060 0 1 {name=l102 lab=vdd}
T {mirror diode} -60 2115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2060 0 0 {name=MPM l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2030 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 300 2060 0 0 {name=l104 lab=pdac}
C {lab_pin.sym} 340 2090 0 1 {name=l105 lab=nb_dac}
C {lab_pin.sym} 340 2060 0 1 {name=l106 lab=vdd}
T {1:1 into MND} 260 2115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2060 0 0 {name=MND l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2030 0 1 {name=l107 lab=nb_dac}
C {lab_pin.sym} 620 2060 0 0 {name=l108 lab=nb_dac}
C {lab_pin.sym} 660 2090 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 660 2060 0 1 {name=l110 lab=vss}
T {four DAC units} 580 2115 0 0 0.2 0.2 {}
T {1:8 replica of one mixer half} -40 2440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=M1R l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l111 lab=d1r}
C {lab_pin.sym} -20 2560 0 0 {name=l112 lab=vcm_if}
C {lab_pin.sym} 20 2590 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 20 2560 0 1 {name=l114 lab=vss}
T {1:8 of M1} -60 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2560 0 0 {name=M7R l=0.3u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2530 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 300 2560 0 0 {name=l116 lab=pb_inj}
C {lab_pin.sym} 340 2590 0 1 {name=l117 lab=d1r}
C {lab_pin.sym} 340 2560 0 1 {name=l118 lab=vdd}
T {1:8 of M7} 260 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2560 0 0 {name=MDR l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2530 0 1 {name=l119 lab=d1r}
C {lab_pin.sym} 620 2560 0 0 {name=l120 lab=nb_dac}
C {lab_pin.sym} 660 2590 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 660 2560 0 1 {name=l122 lab=vss}
T {two DAC units} 580 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2560 0 0 {name=M3R l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2530 0 1 {name=l123 lab=vlo_r}
C {lab_pin.sym} 940 2560 0 0 {name=l124 lab=vlo_r}
C {lab_pin.sym} 980 2590 0 1 {name=l125 lab=d1r}
C {lab_pin.sym} 980 2560 0 1 {name=l126 lab=vss}
T {1:4 of a quad switch} 900 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2560 0 0 {name=MPS l=0.3u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2530 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1260 2560 0 0 {name=l128 lab=pb_inj}
C {lab_pin.sym} 1300 2590 0 1 {name=l129 lab=vlo_r}
C {lab_pin.sym} 1300 2560 0 1 {name=l130 lab=vdd}
T {250 uA at its low Vsd} 1220 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2560 0 0 {name=M9R l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2530 0 1 {name=l131 lab=fsr}
C {lab_pin.sym} 1580 2560 0 0 {name=l132 lab=d1r}
C {lab_pin.sym} 1620 2590 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1620 2560 0 1 {name=l134 lab=fsr}
T {1:8 of M9} 1540 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2560 0 0 {name=M11R l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2530 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1900 2560 0 0 {name=l136 lab=pb_fb}
C {lab_pin.sym} 1940 2590 0 1 {name=l137 lab=fsr}
C {lab_pin.sym} 1940 2560 0 1 {name=l138 lab=vdd}
T {1:8 of M11} 1860 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2240 2560 0 0 {name=RFR1 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2530 0 1 {name=l139 lab=fsr}
C {lab_pin.sym} 2240 2590 0 1 {name=l140 lab=rf1}
T {8 x RF} 2180 2615 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 2840 0 0 {name=RFR2 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2810 0 1 {name=l141 lab=rf1}
C {lab_pin.sym} 0 2870 0 1 {name=l142 lab=rf2}
T {RF copy} -60 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 2840 0 0 {name=RFR3 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2810 0 1 {name=l143 lab=rf2}
C {lab_pin.sym} 320 2870 0 1 {name=l144 lab=rf3}
T {RF copy} 260 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 2840 0 0 {name=RFR4 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2810 0 1 {name=l145 lab=rf3}
C {lab_pin.sym} 640 2870 0 1 {name=l146 lab=rf4}
T {RF copy} 580 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 2840 0 0 {name=RFR5 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2810 0 1 {name=l147 lab=rf4}
C {lab_pin.sym} 960 2870 0 1 {name=l148 lab=rf5}
T {RF copy} 900 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1280 2840 0 0 {name=RFR6 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2810 0 1 {name=l149 lab=rf5}
C {lab_pin.sym} 1280 2870 0 1 {name=l150 lab=rf6}
T {RF copy} 1220 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 2840 0 0 {name=RFR7 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2810 0 1 {name=l151 lab=rf6}
C {lab_pin.sym} 1600 2870 0 1 {name=l152 lab=rf7}
T {RF copy} 1540 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1920 2840 0 0 {name=RFR8 w=2u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2810 0 1 {name=l153 lab=rf7}
C {lab_pin.sym} 1920 2870 0 1 {name=l154 lab=vcm_if}
T {RF copy} 1860 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2840 0 0 {name=M13R l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2810 0 1 {name=l155 lab=vcm_if}
C {lab_pin.sym} 2220 2840 0 0 {name=l156 lab=nb_ls}
C {lab_pin.sym} 2260 2870 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2260 2840 0 1 {name=l158 lab=vss}
T {1:8 of M13} 2180 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3120 0 0 {name=CR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3090 0 1 {name=l159 lab=d1r}
C {lab_pin.sym} 0 3150 0 1 {name=l160 lab=vss}
T {150 fF, damps d1r} -60 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3120 0 0 {name=CV model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l161 lab=vcm_if}
C {lab_pin.sym} 320 3150 0 1 {name=l162 lab=vss}
T {3.7 pF, dominant pole} 260 3175 0 0 0.2 0.2 {}
T {common-mode servo} -40 3500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3620 0 0 {name=RSP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3590 0 1 {name=l163 lab=ifp}
C {lab_pin.sym} 0 3650 0 1 {name=l164 lab=ifcm}
T {20k sense} -60 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3620 0 0 {name=RSN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3590 0 1 {name=l165 lab=ifn}
C {lab_pin.sym} 320 3650 0 1 {name=l166 lab=ifcm}
T {20k sense} 260 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3620 0 0 {name=MO5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3590 0 1 {name=l167 lab=otail}
C {lab_pin.sym} 620 3620 0 0 {name=l168 lab=nbias}
C {lab_pin.sym} 660 3650 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 660 3620 0 1 {name=l170 lab=vss}
T {tail, 23 uA} 580 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3620 0 0 {name=MO1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3590 0 1 {name=l171 lab=oa}
C {lab_pin.sym} 940 3620 0 0 {name=l172 lab=ifcm}
C {lab_pin.sym} 980 3650 0 1 {name=l173 lab=otail}
C {lab_pin.sym} 980 3620 0 1 {name=l174 lab=vss}
T {weak inversion for headroom} 900 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3620 0 0 {name=MO2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3590 0 1 {name=l175 lab=ob}
C {lab_pin.sym} 1260 3620 0 0 {name=l176 lab=vcm_if}
C {lab_pin.sym} 1300 3650 0 1 {name=l177 lab=otail}
C {lab_pin.sym} 1300 3620 0 1 {name=l178 lab=vss}
T {matched to MO1} 1220 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3620 0 0 {name=MO3 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3590 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1580 3620 0 0 {name=l180 lab=oa}
C {lab_pin.sym} 1620 3650 0 1 {name=l181 lab=oa}
C {lab_pin.sym} 1620 3620 0 1 {name=l182 lab=vdd}
T {low Vdsat, long L} 1540 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3620 0 0 {name=MO4 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3590 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1900 3620 0 0 {name=l184 lab=ob}
C {lab_pin.sym} 1940 3650 0 1 {name=l185 lab=ob}
C {lab_pin.sym} 1940 3620 0 1 {name=l186 lab=vdd}
T {matched to MO3} 1860 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 3620 0 0 {name=MO6 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3590 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2220 3620 0 0 {name=l188 lab=ob}
C {lab_pin.sym} 2260 3650 0 1 {name=l189 lab=vlo_cm}
C {lab_pin.sym} 2260 3620 0 1 {name=l190 lab=vdd}
T {1:1, output up to 1.1 V} 2180 3675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MO7 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l192 lab=oa}
C {lab_pin.sym} 20 3930 0 1 {name=l193 lab=oc2}
C {lab_pin.sym} 20 3900 0 1 {name=l194 lab=vdd}
T {1:1 to the sink} -60 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3900 0 0 {name=MO8 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 1 {name=l195 lab=oc1}
C {lab_pin.sym} 300 3900 0 0 {name=l196 lab=oc1}
C {lab_pin.sym} 340 3930 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 340 3900 0 1 {name=l198 lab=vss}
T {cascoded sink mirror} 260 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3900 0 0 {name=MO8C l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 1 {name=l199 lab=oc2}
C {lab_pin.sym} 620 3900 0 0 {name=l200 lab=oc2}
C {lab_pin.sym} 660 3930 0 1 {name=l201 lab=oc1}
C {lab_pin.sym} 660 3900 0 1 {name=l202 lab=vss}
T {cascode diode} 580 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3900 0 0 {name=MO9 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3870 0 1 {name=l203 lab=oc3}
C {lab_pin.sym} 940 3900 0 0 {name=l204 lab=oc1}
C {lab_pin.sym} 980 3930 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 980 3900 0 1 {name=l206 lab=vss}
T {1:1 of MO8} 900 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3900 0 0 {name=MO9C l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3870 0 1 {name=l207 lab=vlo_cm}
C {lab_pin.sym} 1260 3900 0 0 {name=l208 lab=oc2}
C {lab_pin.sym} 1300 3930 0 1 {name=l209 lab=oc3}
C {lab_pin.sym} 1300 3900 0 1 {name=l210 lab=vss}
T {cascode for gain} 1220 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3900 0 0 {name=CO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3870 0 1 {name=l211 lab=vlo_cm}
C {lab_pin.sym} 1600 3930 0 1 {name=l212 lab=vss}
T {3.7 pF, loop at 2 MHz} 1540 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 3900 0 0 {name=RLK w=0.5u l=96u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1920 3870 0 1 {name=l213 lab=vlo_cm}
C {lab_pin.sym} 1920 3930 0 1 {name=l214 lab=vlo_r}
T {400k, centres vlo_cm on vlo_r} 1860 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 3900 0 0 {name=RCP w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 3870 0 1 {name=l215 lab=vlo_cm}
C {lab_pin.sym} 2240 3930 0 1 {name=l216 lab=vlo_p}
T {R_cal, 14.5k} 2180 3955 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4180 0 0 {name=RCN w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4150 0 1 {name=l217 lab=vlo_cm}
C {lab_pin.sym} 0 4210 0 1 {name=l218 lab=vlo_n}
T {R_cal, 14.5k} -60 4235 0 0 0.2 0.2 {}
T {calibration} -40 4560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} -20 4680 0 0 {name=l220 lab=cal_dir}
C {lab_pin.sym} 20 4710 0 1 {name=l221 lab=cal_dir_b}
C {lab_pin.sym} 20 4680 0 1 {name=l222 lab=vdd}
T {inverter} -60 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4680 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4650 0 1 {name=l223 lab=cal_dir_b}
C {lab_pin.sym} 300 4680 0 0 {name=l224 lab=cal_dir}
C {lab_pin.sym} 340 4710 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 340 4680 0 1 {name=l226 lab=vss}
T {inverter} 260 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4680 0 0 {name=MJP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4650 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 620 4680 0 0 {name=l228 lab=cal_en}
C {lab_pin.sym} 660 4710 0 1 {name=l229 lab=cal_en_b}
C {lab_pin.sym} 660 4680 0 1 {name=l230 lab=vdd}
T {inverter} 580 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4680 0 0 {name=MJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4650 0 1 {name=l231 lab=cal_en_b}
C {lab_pin.sym} 940 4680 0 0 {name=l232 lab=cal_en}
C {lab_pin.sym} 980 4710 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 980 4680 0 1 {name=l234 lab=vss}
T {inverter} 900 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4680 0 0 {name=MK l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4650 0 1 {name=l235 lab=ck1}
C {lab_pin.sym} 1260 4680 0 0 {name=l236 lab=nbias}
C {lab_pin.sym} 1300 4710 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1300 4680 0 1 {name=l238 lab=vss}
T {30 uA, 0.44 V on R_cal} 1220 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4680 0 0 {name=MKE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4650 0 1 {name=l239 lab=ck2}
C {lab_pin.sym} 1580 4680 0 0 {name=l240 lab=cal_en}
C {lab_pin.sym} 1620 4710 0 1 {name=l241 lab=ck1}
C {lab_pin.sym} 1620 4680 0 1 {name=l242 lab=vss}
T {enable, short L leaks least} 1540 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4680 0 0 {name=MKN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4650 0 1 {name=l243 lab=vlo_n}
C {lab_pin.sym} 1900 4680 0 0 {name=l244 lab=cal_dir}
C {lab_pin.sym} 1940 4710 0 1 {name=l245 lab=ck2}
C {lab_pin.sym} 1940 4680 0 1 {name=l246 lab=vss}
T {steers to vlo_n} 1860 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 4680 0 0 {name=MKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 4650 0 1 {name=l247 lab=vlo_p}
C {lab_pin.sym} 2220 4680 0 0 {name=l248 lab=cal_dir_b}
C {lab_pin.sym} 2260 4710 0 1 {name=l249 lab=ck2}
C {lab_pin.sym} 2260 4680 0 1 {name=l250 lab=vss}
T {steers to vlo_p} 2180 4735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4960 0 0 {name=MC l=1u w=11.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4930 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} -20 4960 0 0 {name=l252 lab=pbias}
C {lab_pin.sym} 20 4990 0 1 {name=l253 lab=cc1}
C {lab_pin.sym} 20 4960 0 1 {name=l254 lab=vdd}
T {matches MK, feeds vlo_cm} -60 5015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4960 0 0 {name=MCE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4930 0 1 {name=l255 lab=cc1}
C {lab_pin.sym} 300 4960 0 0 {name=l256 lab=cal_en_b}
C {lab_pin.sym} 340 4990 0 1 {name=l257 lab=vlo_cm}
C {lab_pin.sym} 340 4960 0 1 {name=l258 lab=vdd}
T {enable switch} 260 5015 0 0 0.2 0.2 {}
