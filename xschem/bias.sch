v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=ifp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ifn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=pb_fb}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=pb_inj}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=nb_ls}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=pb_dac}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=pc_dac}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vlo_p}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vlo_n}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vcm_if}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=cal_en}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=cal_dir}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=d1p}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=d1n}
T {constant-gm reference} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1x, sets Vov for I = V(rb)/R} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB2 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {4x of MB1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RB w=1u l=78u model=rsil body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=rb}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
T {sets about 48 uA, tune by l} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vdd}
T {1:1 mirror, long L for PSRR} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vdd}
T {1:1 with MP1} 1140 50 0 0 0.2 0.2 {}
T {start-up} 0 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=su}
C {lab_pin.sym} 20 460 0 1 {name=l22 lab=vdd}
T {weak pull-up, under 1 uA} -60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=su}
C {lab_pin.sym} 280 460 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 320 490 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 460 0 1 {name=l26 lab=vss}
T {holds su low once running} 240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=pbias}
C {lab_pin.sym} 580 460 0 0 {name=l28 lab=su}
C {lab_pin.sym} 620 490 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 460 0 1 {name=l30 lab=vss}
T {kicks pbias low at power-up} 540 510 0 0 0.2 0.2 {}
T {core mirror references} 0 810 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MNF l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l31 lab=pb_fb}
C {lab_pin.sym} -20 920 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 20 950 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l34 lab=vss}
T {25 uA constant-gm base into the pb_fb diode; MX2 adds the drain control's share, MNB2 the vdd/R share} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 920 0 0 {name=MPF l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 280 920 0 0 {name=l36 lab=pb_fb}
C {lab_pin.sym} 320 950 0 1 {name=l37 lab=pb_fb}
C {lab_pin.sym} 320 920 0 1 {name=l38 lab=vdd}
T {1:48 of M11, one finger} 240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=MNI l=1u w=6.7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l39 lab=pb_inj}
C {lab_pin.sym} 580 920 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 620 950 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 920 0 1 {name=l42 lab=vss}
T {42 uA into the pb_inj diode: M7/M8 carry 1.0 mA, since the DAC's 0.47 mA now flows into d1 and M1 keeps its 3.2 mA} 540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=MPI l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 880 920 0 0 {name=l44 lab=pb_inj}
C {lab_pin.sym} 920 950 0 1 {name=l45 lab=pb_inj}
C {lab_pin.sym} 920 920 0 1 {name=l46 lab=vdd}
T {1:24 of M7, one finger} 840 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=MPL l=1u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 920 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 1220 950 0 1 {name=l49 lab=nb_lsr}
C {lab_pin.sym} 1220 920 0 1 {name=l50 lab=vdd}
T {about 25 uA base into the replica's nb_lsr diode; MXL adds the drain control's share} 1140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=MNL l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 890 0 1 {name=l51 lab=nb_lsr}
C {lab_pin.sym} 1480 920 0 0 {name=l52 lab=nb_lsr}
C {lab_pin.sym} 1520 950 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 920 0 1 {name=l54 lab=vss}
T {1:3 of M13R and 1:24 of M13, one finger; drives M13R only} 1440 970 0 0 0.2 0.2 {}
T {dac unit current} 0 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1380 0 0 {name=RD1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1350 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 0 1410 0 1 {name=l56 lab=div1}
T {vdd/8 divider, 8 equal units of about 10 kohm: about 14 uA from vdd} -60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1380 0 0 {name=RD2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1350 0 1 {name=l57 lab=div1}
C {lab_pin.sym} 300 1410 0 1 {name=l58 lab=div2}
T {divider unit, matches RD1} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1380 0 0 {name=RD3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1350 0 1 {name=l59 lab=div2}
C {lab_pin.sym} 600 1410 0 1 {name=l60 lab=div3}
T {divider unit, matches RD1} 540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1380 0 0 {name=RD4 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1350 0 1 {name=l61 lab=div3}
C {lab_pin.sym} 900 1410 0 1 {name=l62 lab=div4}
T {divider unit, matches RD1} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1380 0 0 {name=RD5 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1350 0 1 {name=l63 lab=div4}
C {lab_pin.sym} 1200 1410 0 1 {name=l64 lab=div5}
T {divider unit, matches RD1} 1140 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1380 0 0 {name=RD6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1350 0 1 {name=l65 lab=div5}
C {lab_pin.sym} 1500 1410 0 1 {name=l66 lab=div6}
T {divider unit, matches RD1} 1440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1380 0 0 {name=RD7 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1350 0 1 {name=l67 lab=div6}
C {lab_pin.sym} 1800 1410 0 1 {name=l68 lab=vdac}
T {divider unit, matches RD1} 1740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1380 0 0 {name=RD8 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1350 0 1 {name=l69 lab=vdac}
C {lab_pin.sym} 2100 1410 0 1 {name=l70 lab=vss}
T {divider unit, matches RD1} 2040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 1640 0 0 {name=l72 lab=pbias}
C {lab_pin.sym} 20 1670 0 1 {name=l73 lab=atail}
C {lab_pin.sym} 20 1640 0 1 {name=l74 lab=vdd}
T {amplifier tail, about 10 uA} -60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1640 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1610 0 1 {name=l75 lab=atail}
C {lab_pin.sym} 280 1640 0 0 {name=l76 lab=vdac}
C {lab_pin.sym} 320 1670 0 1 {name=l77 lab=aout_b}
C {lab_pin.sym} 320 1640 0 1 {name=l78 lab=atail}
T {input pair, L of 1u for matching at 5 uA a side} 240 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1640 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1610 0 1 {name=l79 lab=atail}
C {lab_pin.sym} 580 1640 0 0 {name=l80 lab=vrdac}
C {lab_pin.sym} 620 1670 0 1 {name=l81 lab=ngdac}
C {lab_pin.sym} 620 1640 0 1 {name=l82 lab=atail}
T {matched to MA1} 540 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1640 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1610 0 1 {name=l83 lab=aout_b}
C {lab_pin.sym} 880 1640 0 0 {name=l84 lab=aout_b}
C {lab_pin.sym} 920 1670 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 920 1640 0 1 {name=l86 lab=vss}
T {mirror load, L of 2u for matching and output resistance} 840 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1640 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1610 0 1 {name=l87 lab=ngdac}
C {lab_pin.sym} 1180 1640 0 0 {name=l88 lab=aout_b}
C {lab_pin.sym} 1220 1670 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 1640 0 1 {name=l90 lab=vss}
T {matched to MA3} 1140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1640 0 0 {name=CA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1610 0 1 {name=l91 lab=ngdac}
C {lab_pin.sym} 1500 1670 0 1 {name=l92 lab=vss}
T {dominant pole of the dac loop} 1440 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1640 0 0 {name=MNR l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1610 0 1 {name=l93 lab=pc_dac}
C {lab_pin.sym} 1780 1640 0 0 {name=l94 lab=ngdac}
C {lab_pin.sym} 1820 1670 0 1 {name=l95 lab=vrdac}
C {lab_pin.sym} 1820 1640 0 1 {name=l96 lab=vss}
T {forces vdd/8 across RDAC and RDACP} 1740 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 1640 0 0 {name=RDAC w=1u l=71.12u model=rsil body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2100 1610 0 1 {name=l97 lab=vrdac}
C {lab_pin.sym} 2100 1670 0 1 {name=l98 lab=vrdm}
T {2.0 kohm, most of the reference in rsil: the pin transconductance falls as rsil rises with temperature, so I = vdd/8/R = 64 uA holds the step near 0.67 mV from -20 to 85 C} 2040 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RDACP w=2u l=2.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l99 lab=vrdm}
C {lab_pin.sym} 0 1930 0 1 {name=l100 lab=vss}
T {354 ohm of rppd: its narrower process spread keeps the step inside 0.645 to 0.75 mV where the passives and the MOS fall on opposite sides} -60 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MPD l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 280 1900 0 0 {name=l102 lab=pb_dac}
C {lab_pin.sym} 320 1930 0 1 {name=l103 lab=adac}
C {lab_pin.sym} 320 1900 0 1 {name=l104 lab=vdd}
T {four dac units of 16u/1u, the reference of the unit mirror} 240 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MPDC l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=ldac1 lab=adac}
C {lab_pin.sym} 580 1900 0 0 {name=ldac2 lab=pc_dac}
C {lab_pin.sym} 620 1930 0 1 {name=ldac3 lab=pb_dac}
C {lab_pin.sym} 620 1900 0 1 {name=ldac4 lab=vdd}
T {four cascode units as MC: MPD's drain sits where every unit's does, whatever d1 does} 540 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 1900 0 0 {name=RDS w=0.5u l=44u model=rsil body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 900 1870 0 1 {name=ldac5 lab=pb_dac}
C {lab_pin.sym} 900 1930 0 1 {name=ldac6 lab=pc_dac}
T {4.8 kohm of rsil: pc_dac sits 0.26 to 0.35 V below pb_dac, more when hot, as the units' saturation voltage rises, so units and cascodes keep at least 37 mV over the corners and crossings} 840 1950 0 0 0.2 0.2 {}
T {quad share} 0 2510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=MU5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -20 2620 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 20 2650 0 1 {name=l141 lab=utail}
C {lab_pin.sym} 20 2620 0 1 {name=l142 lab=vdd}
T {amplifier tail, about 10 uA, as the dac loop} -60 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2620 0 0 {name=MU1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l143 lab=utail}
C {lab_pin.sym} 280 2620 0 0 {name=l144 lab=vdac}
C {lab_pin.sym} 320 2650 0 1 {name=l145 lab=uout_b}
C {lab_pin.sym} 320 2620 0 1 {name=l146 lab=utail}
T {input pair at vdd/8, as the dac loop} 240 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2620 0 0 {name=MU2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2590 0 1 {name=l147 lab=utail}
C {lab_pin.sym} 580 2620 0 0 {name=l148 lab=vrq}
C {lab_pin.sym} 620 2650 0 1 {name=l149 lab=ngq}
C {lab_pin.sym} 620 2620 0 1 {name=l150 lab=utail}
T {matched to MU1} 540 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2620 0 0 {name=MU3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2590 0 1 {name=l151 lab=uout_b}
C {lab_pin.sym} 880 2620 0 0 {name=l152 lab=uout_b}
C {lab_pin.sym} 920 2650 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 920 2620 0 1 {name=l154 lab=vss}
T {mirror load, as MA3} 840 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2620 0 0 {name=MU4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 1 {name=l155 lab=ngq}
C {lab_pin.sym} 1180 2620 0 0 {name=l156 lab=uout_b}
C {lab_pin.sym} 1220 2650 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1220 2620 0 1 {name=l158 lab=vss}
T {matched to MU3} 1140 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2620 0 0 {name=CU model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2590 0 1 {name=l159 lab=ngq}
C {lab_pin.sym} 1500 2650 0 1 {name=l160 lab=vss}
T {dominant pole of the loop, as CA} 1440 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2620 0 0 {name=MNQ l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2590 0 1 {name=l161 lab=pq}
C {lab_pin.sym} 1780 2620 0 0 {name=l162 lab=ngq}
C {lab_pin.sym} 1820 2650 0 1 {name=l163 lab=vrq}
C {lab_pin.sym} 1820 2620 0 1 {name=l164 lab=vss}
T {forces vdd/8 across RQ} 1740 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 2620 0 0 {name=RQ w=1u l=160u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2590 0 1 {name=l165 lab=vrq}
C {lab_pin.sym} 2100 2650 0 1 {name=l166 lab=vss}
T {rsil alone, 1.1 kohm: 125 uA that follows vdd/R like the signal current, so the quad keeps its share of it at every corner} 2040 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MPQ l=0.3u w=44.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} -20 2880 0 0 {name=l168 lab=pq}
C {lab_pin.sym} 20 2910 0 1 {name=l169 lab=pq}
C {lab_pin.sym} 20 2880 0 1 {name=l170 lab=vdd}
T {diode of the quad share, the density of MPS} -60 2930 0 0 0.2 0.2 {}
T {1:8 replica of one mixer half} 0 3230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3340 0 0 {name=M1R l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3310 0 1 {name=l171 lab=d1r}
C {lab_pin.sym} -20 3340 0 0 {name=l172 lab=vcm_if}
C {lab_pin.sym} 20 3370 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 20 3340 0 1 {name=l174 lab=vss}
T {1:8 of M1} -60 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3340 0 0 {name=M7R l=0.3u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3310 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 280 3340 0 0 {name=l176 lab=pb_inj}
C {lab_pin.sym} 320 3370 0 1 {name=l177 lab=d1r}
C {lab_pin.sym} 320 3340 0 1 {name=l178 lab=vdd}
T {1:8 of M7} 240 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3340 0 0 {name=MDR l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3310 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 580 3340 0 0 {name=l180 lab=pb_dac}
C {lab_pin.sym} 620 3370 0 1 {name=l181 lab=adr}
C {lab_pin.sym} 620 3340 0 1 {name=l182 lab=vdd}
T {two dac units, 31/16 of the mid code, sourcing into d1r as the DAC does into d1} 540 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3860 0 0 {name=MCR l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3830 0 1 {name=ldac7 lab=adr}
C {lab_pin.sym} 580 3860 0 0 {name=ldac8 lab=pc_dac}
C {lab_pin.sym} 620 3890 0 1 {name=ldac9 lab=d1r}
C {lab_pin.sym} 620 3860 0 1 {name=ldac10 lab=vdd}
T {two cascode units, as MC} 540 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3340 0 0 {name=M3R l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3310 0 1 {name=l183 lab=vlo_r}
C {lab_pin.sym} 880 3340 0 0 {name=l184 lab=vlo_r}
C {lab_pin.sym} 920 3370 0 1 {name=l185 lab=d1r}
C {lab_pin.sym} 920 3340 0 1 {name=l186 lab=vss}
T {1:4 of one switch, diode} 840 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3340 0 0 {name=MPS l=0.3u w=89.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3310 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1180 3340 0 0 {name=l188 lab=pq}
C {lab_pin.sym} 1220 3370 0 1 {name=l189 lab=vlo_r}
C {lab_pin.sym} 1220 3340 0 1 {name=l190 lab=vdd}
T {250 uA, twice MPQ: sets the quad at 8 x 250 uA through the replica; wide, so it stays saturated with 0.15 V across it at ss_cold} 1140 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3340 0 0 {name=M9R l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3310 0 1 {name=l191 lab=fsr}
C {lab_pin.sym} 1480 3340 0 0 {name=l192 lab=d1r}
C {lab_pin.sym} 1520 3370 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1520 3340 0 1 {name=l194 lab=fsr}
T {1:8 of M9} 1440 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3340 0 0 {name=M11R l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3310 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1780 3340 0 0 {name=l196 lab=pb_fb}
C {lab_pin.sym} 1820 3370 0 1 {name=l197 lab=fsr}
C {lab_pin.sym} 1820 3340 0 1 {name=l198 lab=vdd}
T {1:8 of M11} 1740 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 3340 0 0 {name=RFR1 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3310 0 1 {name=l199 lab=fsr}
C {lab_pin.sym} 2100 3370 0 1 {name=l200 lab=rf1}
T {8 x RF in series, two 15 um bars for each RF as the core draws it} 2040 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 3600 0 0 {name=RFR2 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 1 {name=l201 lab=rf1}
C {lab_pin.sym} 0 3630 0 1 {name=l202 lab=rf2}
T {RF copy} -60 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 3600 0 0 {name=RFR3 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3570 0 1 {name=l203 lab=rf2}
C {lab_pin.sym} 300 3630 0 1 {name=l204 lab=rf3}
T {RF copy} 240 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 3600 0 0 {name=RFR4 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3570 0 1 {name=l205 lab=rf3}
C {lab_pin.sym} 600 3630 0 1 {name=l206 lab=rf4}
T {RF copy} 540 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 3600 0 0 {name=RFR5 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3570 0 1 {name=l207 lab=rf4}
C {lab_pin.sym} 900 3630 0 1 {name=l208 lab=rf5}
T {RF copy} 840 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 3600 0 0 {name=RFR6 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3570 0 1 {name=l209 lab=rf5}
C {lab_pin.sym} 1200 3630 0 1 {name=l210 lab=rf6}
T {RF copy} 1140 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 3600 0 0 {name=RFR7 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3570 0 1 {name=l211 lab=rf6}
C {lab_pin.sym} 1500 3630 0 1 {name=l212 lab=rf7}
T {RF copy} 1440 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 3600 0 0 {name=RFR8 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3570 0 1 {name=l213 lab=rf7}
C {lab_pin.sym} 1800 3630 0 1 {name=l214 lab=rf8}
T {RF copy} 1740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=M13R l=0.3u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l215 lab=vcm_if}
C {lab_pin.sym} 2080 3600 0 0 {name=l216 lab=nb_lsr}
C {lab_pin.sym} 2120 3630 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2120 3600 0 1 {name=l218 lab=vss}
T {1:8 of M13; three fingers of MNL's 1 um, so the two level-shift mirrors keep their 1:1 ratio} 2040 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3860 0 0 {name=CR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3830 0 1 {name=l219 lab=d1r}
C {lab_pin.sym} 0 3890 0 1 {name=l220 lab=vss}
T {dominant pole of the replica loop} -60 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3860 0 0 {name=CV model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3830 0 1 {name=l221 lab=vcm_if}
C {lab_pin.sym} 300 3890 0 1 {name=l222 lab=vss}
T {holds vcm_if quiet} 240 3910 0 0 0.2 0.2 {}
T {M1 drain control} 0 4210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4320 0 0 {name=MQ5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} -20 4320 0 0 {name=l224 lab=pbias}
C {lab_pin.sym} 20 4350 0 1 {name=l225 lab=qtail}
C {lab_pin.sym} 20 4320 0 1 {name=l226 lab=vdd}
T {tail, about 3 uA: low gm keeps the loop slow} -60 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4320 0 0 {name=MQ1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4290 0 1 {name=l227 lab=qtail}
C {lab_pin.sym} 280 4320 0 0 {name=l228 lab=dv}
C {lab_pin.sym} 320 4350 0 1 {name=l229 lab=qa}
C {lab_pin.sym} 320 4320 0 1 {name=l230 lab=qtail}
T {8u/1u in weak inversion, low |Vgs| at a 0.3 V input; target dv, M1's Vdsat plus the crest swing with margin} 240 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4320 0 0 {name=MQ2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4290 0 1 {name=l231 lab=qtail}
C {lab_pin.sym} 580 4320 0 0 {name=l232 lab=d1r}
C {lab_pin.sym} 620 4350 0 1 {name=l233 lab=vx}
C {lab_pin.sym} 620 4320 0 1 {name=l234 lab=qtail}
T {matched to MQ1; senses the replica M1 drain} 540 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4320 0 0 {name=MQ3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4290 0 1 {name=l235 lab=qa}
C {lab_pin.sym} 880 4320 0 0 {name=l236 lab=qa}
C {lab_pin.sym} 920 4350 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 920 4320 0 1 {name=l238 lab=vss}
T {mirror load, L of 2u for matching and output resistance} 840 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4320 0 0 {name=MQ4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4290 0 1 {name=l239 lab=vx}
C {lab_pin.sym} 1180 4320 0 0 {name=l240 lab=qa}
C {lab_pin.sym} 1220 4350 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1220 4320 0 1 {name=l242 lab=vss}
T {matched to MQ3} 1140 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 4320 0 0 {name=CQ model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 4290 0 1 {name=l243 lab=vx}
C {lab_pin.sym} 1500 4350 0 1 {name=l244 lab=vss}
T {about 5 pF dominant pole: settles in 0.3 us with no overshoot, below the servo} 1440 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4320 0 0 {name=MX1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4290 0 1 {name=l245 lab=xd}
C {lab_pin.sym} 1780 4320 0 0 {name=l246 lab=vx}
C {lab_pin.sym} 1820 4350 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1820 4320 0 1 {name=l248 lab=vss}
T {extra level-shift current, about 40 uA at tt; x24 in M13 through M13R and the main nb_ls base} 1740 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4320 0 0 {name=MXD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4290 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2080 4320 0 0 {name=l250 lab=xd}
C {lab_pin.sym} 2120 4350 0 1 {name=l251 lab=xd}
C {lab_pin.sym} 2120 4320 0 1 {name=l252 lab=vdd}
T {diode of the extra-current mirror} 2040 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4580 0 0 {name=MXL l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4550 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} -20 4580 0 0 {name=l254 lab=xd}
C {lab_pin.sym} 20 4610 0 1 {name=l255 lab=nb_lsr}
C {lab_pin.sym} 20 4580 0 1 {name=l256 lab=vdd}
T {1:1 into the nb_lsr diode} -60 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4580 0 0 {name=MX2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4550 0 1 {name=l257 lab=pb_fb}
C {lab_pin.sym} 280 4580 0 0 {name=l258 lab=vx}
C {lab_pin.sym} 320 4610 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 320 4580 0 1 {name=l260 lab=vss}
T {1:2 of MX1 out of the pb_fb diode: x48 in M11 equals the x24 in M13, so M9 keeps its current} 240 4630 0 0 0.2 0.2 {}
T {common-mode servo} 0 4930 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 5040 0 0 {name=RSP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5010 0 1 {name=l261 lab=ifp}
C {lab_pin.sym} 0 5070 0 1 {name=l262 lab=ifcm}
T {20 kohm sense: a load 400 times the 50 ohm source} -60 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 5040 0 0 {name=RSN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 5010 0 1 {name=l263 lab=ifn}
C {lab_pin.sym} 300 5070 0 1 {name=l264 lab=ifcm}
T {matches RSP} 240 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5040 0 0 {name=MO5 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5010 0 1 {name=l265 lab=otail}
C {lab_pin.sym} 580 5040 0 0 {name=l266 lab=nbias}
C {lab_pin.sym} 620 5070 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 620 5040 0 1 {name=l268 lab=vss}
T {tail, about 94 uA for servo loop gain} 540 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5040 0 0 {name=MO1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5010 0 1 {name=l269 lab=oa}
C {lab_pin.sym} 880 5040 0 0 {name=l270 lab=ifcm}
C {lab_pin.sym} 920 5070 0 1 {name=l271 lab=otail}
C {lab_pin.sym} 920 5040 0 1 {name=l272 lab=vss}
T {weak inversion, low Vgs for headroom} 840 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5040 0 0 {name=MO2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5010 0 1 {name=l273 lab=ob}
C {lab_pin.sym} 1180 5040 0 0 {name=l274 lab=vcm_if}
C {lab_pin.sym} 1220 5070 0 1 {name=l275 lab=otail}
C {lab_pin.sym} 1220 5040 0 1 {name=l276 lab=vss}
T {matched to MO1} 1140 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5040 0 0 {name=MO3 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5010 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1480 5040 0 0 {name=l278 lab=oa}
C {lab_pin.sym} 1520 5070 0 1 {name=l279 lab=oa}
C {lab_pin.sym} 1520 5040 0 1 {name=l280 lab=vdd}
T {load diode} 1440 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5040 0 0 {name=MO4 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5010 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1780 5040 0 0 {name=l282 lab=ob}
C {lab_pin.sym} 1820 5070 0 1 {name=l283 lab=ob}
C {lab_pin.sym} 1820 5040 0 1 {name=l284 lab=vdd}
T {load diode} 1740 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5040 0 0 {name=MO6 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5010 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 2080 5040 0 0 {name=l286 lab=ob}
C {lab_pin.sym} 2120 5070 0 1 {name=l287 lab=vlo_cm}
C {lab_pin.sym} 2120 5040 0 1 {name=l288 lab=vdd}
T {1:1 source to the output} 2040 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5300 0 0 {name=MO7 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5270 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 5300 0 0 {name=l290 lab=oa}
C {lab_pin.sym} 20 5330 0 1 {name=l291 lab=oc2}
C {lab_pin.sym} 20 5300 0 1 {name=l292 lab=vdd}
T {1:1 to the output sink} -60 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5300 0 0 {name=MO8 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5270 0 1 {name=l293 lab=oc1}
C {lab_pin.sym} 280 5300 0 0 {name=l294 lab=oc1}
C {lab_pin.sym} 320 5330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 320 5300 0 1 {name=l296 lab=vss}
T {sink mirror diode, L of 2u for output resistance} 240 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5300 0 0 {name=MO8C l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5270 0 1 {name=l297 lab=oc2}
C {lab_pin.sym} 580 5300 0 0 {name=l298 lab=oc2}
C {lab_pin.sym} 620 5330 0 1 {name=l299 lab=oc1}
C {lab_pin.sym} 620 5300 0 1 {name=l300 lab=vss}
T {cascode diode} 540 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5300 0 0 {name=MO9 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5270 0 1 {name=l301 lab=oc3}
C {lab_pin.sym} 880 5300 0 0 {name=l302 lab=oc1}
C {lab_pin.sym} 920 5330 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 920 5300 0 1 {name=l304 lab=vss}
T {1:1 sink to the output} 840 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5300 0 0 {name=MO9C l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5270 0 1 {name=l305 lab=vlo_cm}
C {lab_pin.sym} 1180 5300 0 0 {name=l306 lab=oc2}
C {lab_pin.sym} 1220 5330 0 1 {name=l307 lab=oc3}
C {lab_pin.sym} 1220 5300 0 1 {name=l308 lab=vss}
T {cascode, raises the output resistance} 1140 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 5300 0 0 {name=CO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 5270 0 1 {name=l309 lab=vlo_cm}
C {lab_pin.sym} 1500 5330 0 1 {name=l310 lab=vss}
T {dominant pole, sets 2 MHz} 1440 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 5300 0 0 {name=RLK w=0.5u l=96u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1800 5270 0 1 {name=l311 lab=vlo_cm}
C {lab_pin.sym} 1800 5330 0 1 {name=l312 lab=vlo_r}
T {centres vlo_cm on vlo_r} 1740 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 5300 0 0 {name=RCP w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 5270 0 1 {name=l313 lab=vlo_cm}
C {lab_pin.sym} 2100 5330 0 1 {name=l314 lab=vlo_p}
T {R_cal, 15k} 2040 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5560 0 0 {name=RCN w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5530 0 1 {name=l315 lab=vlo_cm}
C {lab_pin.sym} 0 5590 0 1 {name=l316 lab=vlo_n}
T {R_cal, 15k} -60 5610 0 0 0.2 0.2 {}
T {calibration} 0 5910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6020 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5990 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} -20 6020 0 0 {name=l318 lab=cal_dir}
C {lab_pin.sym} 20 6050 0 1 {name=l319 lab=cal_dir_b}
C {lab_pin.sym} 20 6020 0 1 {name=l320 lab=vdd}
T {small inverter: drives one 4u gate, static} -60 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6020 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5990 0 1 {name=l321 lab=cal_dir_b}
C {lab_pin.sym} 280 6020 0 0 {name=l322 lab=cal_dir}
C {lab_pin.sym} 320 6050 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 320 6020 0 1 {name=l324 lab=vss}
T {half the PMOS width for the mobility ratio} 240 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6020 0 0 {name=MJP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5990 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 580 6020 0 0 {name=l326 lab=cal_en}
C {lab_pin.sym} 620 6050 0 1 {name=l327 lab=cal_en_b}
C {lab_pin.sym} 620 6020 0 1 {name=l328 lab=vdd}
T {small inverter: drives one 4u gate, static} 540 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 6020 0 0 {name=MJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5990 0 1 {name=l329 lab=cal_en_b}
C {lab_pin.sym} 880 6020 0 0 {name=l330 lab=cal_en}
C {lab_pin.sym} 920 6050 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 920 6020 0 1 {name=l332 lab=vss}
T {half the PMOS width for the mobility ratio} 840 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6020 0 0 {name=MK l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5990 0 1 {name=l333 lab=ck1}
C {lab_pin.sym} 1180 6020 0 0 {name=l334 lab=nbias}
C {lab_pin.sym} 1220 6050 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1220 6020 0 1 {name=l336 lab=vss}
T {30 uA, 0.45 V across R_cal} 1140 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 6020 0 0 {name=MKE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5990 0 1 {name=l337 lab=ck2}
C {lab_pin.sym} 1480 6020 0 0 {name=l338 lab=cal_en}
C {lab_pin.sym} 1520 6050 0 1 {name=l339 lab=ck1}
C {lab_pin.sym} 1520 6020 0 1 {name=l340 lab=vss}
T {enable switch, short L leaks least here} 1440 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6020 0 0 {name=MKN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5990 0 1 {name=l341 lab=vlo_n}
C {lab_pin.sym} 1780 6020 0 0 {name=l342 lab=cal_dir}
C {lab_pin.sym} 1820 6050 0 1 {name=l343 lab=ck2}
C {lab_pin.sym} 1820 6020 0 1 {name=l344 lab=vss}
T {steers to vlo_n} 1740 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 6020 0 0 {name=MKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5990 0 1 {name=l345 lab=vlo_p}
C {lab_pin.sym} 2080 6020 0 0 {name=l346 lab=cal_dir_b}
C {lab_pin.sym} 2120 6050 0 1 {name=l347 lab=ck2}
C {lab_pin.sym} 2120 6020 0 1 {name=l348 lab=vss}
T {steers to vlo_p} 2040 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6280 0 0 {name=MC l=1u w=11.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6250 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} -20 6280 0 0 {name=l350 lab=pbias}
C {lab_pin.sym} 20 6310 0 1 {name=l351 lab=cc1}
C {lab_pin.sym} 20 6280 0 1 {name=l352 lab=vdd}
T {returns the sink current to vlo_cm} -60 6330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 6280 0 0 {name=MCE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 6250 0 1 {name=l353 lab=cc1}
C {lab_pin.sym} 280 6280 0 0 {name=l354 lab=cal_en_b}
C {lab_pin.sym} 320 6310 0 1 {name=l355 lab=vlo_cm}
C {lab_pin.sym} 320 6280 0 1 {name=l356 lab=vdd}
T {enable switch} 240 6330 0 0 0.2 0.2 {}
T {replica RF, continued} 0 6450 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 0 6560 0 0 {name=RFR9 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6530 0 1 {name=l611 lab=rf8}
C {lab_pin.sym} 0 6590 0 1 {name=l612 lab=rf9}
T {RF copy} -60 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 6560 0 0 {name=RFR10 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 6530 0 1 {name=l613 lab=rf9}
C {lab_pin.sym} 300 6590 0 1 {name=l614 lab=rf10}
T {RF copy} 240 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 6560 0 0 {name=RFR11 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 6530 0 1 {name=l615 lab=rf10}
C {lab_pin.sym} 600 6590 0 1 {name=l616 lab=rf11}
T {RF copy} 540 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 6560 0 0 {name=RFR12 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 6530 0 1 {name=l617 lab=rf11}
C {lab_pin.sym} 900 6590 0 1 {name=l618 lab=rf12}
T {RF copy} 840 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 6560 0 0 {name=RFR13 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 6530 0 1 {name=l619 lab=rf12}
C {lab_pin.sym} 1200 6590 0 1 {name=l620 lab=rf13}
T {RF copy} 1140 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 6560 0 0 {name=RFR14 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 6530 0 1 {name=l621 lab=rf13}
C {lab_pin.sym} 1500 6590 0 1 {name=l622 lab=rf14}
T {RF copy} 1440 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 6560 0 0 {name=RFR15 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 6530 0 1 {name=l623 lab=rf14}
C {lab_pin.sym} 1800 6590 0 1 {name=l624 lab=rf15}
T {RF copy} 1740 6610 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 6560 0 0 {name=RFR16 w=2u l=15u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 6530 0 1 {name=l625 lab=rf15}
C {lab_pin.sym} 2100 6590 0 1 {name=l626 lab=vcm_if}
T {RF copy} 2040 6610 0 0 0.2 0.2 {}
T {follower share that follows vdd/R} 0 6750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6860 0 0 {name=MPB l=0.3u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6830 0 1 {name=l627 lab=vdd}
C {lab_pin.sym} -20 6860 0 0 {name=l628 lab=pq}
C {lab_pin.sym} 20 6890 0 1 {name=l629 lab=sb}
C {lab_pin.sym} 20 6860 0 1 {name=l630 lab=vdd}
T {1/5.9 of MPQ, about 22 uA at every corner} -60 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6860 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6830 0 1 {name=l631 lab=sb}
C {lab_pin.sym} 280 6860 0 0 {name=l632 lab=sb}
C {lab_pin.sym} 320 6890 0 1 {name=l633 lab=vss}
C {lab_pin.sym} 320 6860 0 1 {name=l634 lab=vss}
T {diode of the share} 240 6910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6860 0 0 {name=MNB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6830 0 1 {name=l635 lab=pb_fb}
C {lab_pin.sym} 580 6860 0 0 {name=l636 lab=sb}
C {lab_pin.sym} 620 6890 0 1 {name=l637 lab=vss}
C {lab_pin.sym} 620 6860 0 1 {name=l638 lab=vss}
T {1:1 out of the pb_fb diode: x48, about 1 mA a side in M11: most of M9's current, so that it holds at ss_cold without excess at tt} 540 6910 0 0 0.2 0.2 {}
T {return loop: the main half's M1 drain held at the replica's, so M13/M14 take the DAC's common-mode current} 0 7050 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 7160 0 0 {name=RHP w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7130 0 1 {name=l639 lab=d1p}
C {lab_pin.sym} 0 7190 0 1 {name=l640 lab=d1cm}
T {20 kohm sense, far above the d1 impedance} -60 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 7160 0 0 {name=RHN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 7130 0 1 {name=l641 lab=d1n}
C {lab_pin.sym} 300 7190 0 1 {name=l642 lab=d1cm}
T {matches RHP} 240 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7160 0 0 {name=MH5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7130 0 1 {name=l643 lab=vdd}
C {lab_pin.sym} 580 7160 0 0 {name=l644 lab=pbias}
C {lab_pin.sym} 620 7190 0 1 {name=l645 lab=htail}
C {lab_pin.sym} 620 7160 0 1 {name=l646 lab=vdd}
T {tail, about 1.5 uA: with CH, sets the loop's crossing} 540 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 7160 0 0 {name=MH1 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 7130 0 1 {name=l647 lab=htail}
C {lab_pin.sym} 880 7160 0 0 {name=l648 lab=d1r}
C {lab_pin.sym} 920 7190 0 1 {name=l649 lab=ha}
C {lab_pin.sym} 920 7160 0 1 {name=l650 lab=htail}
T {weak inversion: the output reaches above 0.5 V at a 0.3 V input; 64 um2 for offset} 840 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 7160 0 0 {name=MH2 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 7130 0 1 {name=l651 lab=htail}
C {lab_pin.sym} 1180 7160 0 0 {name=l652 lab=d1cm}
C {lab_pin.sym} 1220 7190 0 1 {name=l653 lab=vy}
C {lab_pin.sym} 1220 7160 0 1 {name=l654 lab=htail}
T {matched to MH1; d1 above d1r lowers vy} 1140 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 7160 0 0 {name=MH3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 7130 0 1 {name=l655 lab=ha}
C {lab_pin.sym} 1480 7160 0 0 {name=l656 lab=ha}
C {lab_pin.sym} 1520 7190 0 1 {name=l657 lab=vss}
C {lab_pin.sym} 1520 7160 0 1 {name=l658 lab=vss}
T {mirror load in weak inversion: vy goes down to 0.15 V, where MY1 turns off at ff_hot} 1440 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 7160 0 0 {name=MH4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 7130 0 1 {name=l659 lab=vy}
C {lab_pin.sym} 1780 7160 0 0 {name=l660 lab=ha}
C {lab_pin.sym} 1820 7190 0 1 {name=l661 lab=vss}
C {lab_pin.sym} 1820 7160 0 1 {name=l662 lab=vss}
T {matched to MH3} 1740 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 7160 0 0 {name=CH model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 7130 0 1 {name=l663 lab=vy}
C {lab_pin.sym} 2100 7190 0 1 {name=l664 lab=vss}
T {about 5 pF dominant pole: the loop crosses near 0.5 MHz, a quarter of the servo's crossing} 2040 7210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7420 0 0 {name=MY1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7390 0 1 {name=l665 lab=yd}
C {lab_pin.sym} -20 7420 0 0 {name=l666 lab=vy}
C {lab_pin.sym} 20 7450 0 1 {name=l667 lab=vss}
C {lab_pin.sym} 20 7420 0 1 {name=l668 lab=vss}
T {amplifier's share into the nb_ls diode, 20 to 70 uA} -60 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 7420 0 0 {name=MYD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 7390 0 1 {name=l669 lab=vdd}
C {lab_pin.sym} 280 7420 0 0 {name=l670 lab=yd}
C {lab_pin.sym} 320 7450 0 1 {name=l671 lab=yd}
C {lab_pin.sym} 320 7420 0 1 {name=l672 lab=vdd}
T {diode, as MXD} 240 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7420 0 0 {name=MYL l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7390 0 1 {name=l673 lab=vdd}
C {lab_pin.sym} 580 7420 0 0 {name=l674 lab=yd}
C {lab_pin.sym} 620 7450 0 1 {name=l675 lab=nb_ls}
C {lab_pin.sym} 620 7420 0 1 {name=l676 lab=vdd}
T {1:1 into the nb_ls diode} 540 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 7420 0 0 {name=MPLM l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 7390 0 1 {name=l677 lab=vdd}
C {lab_pin.sym} 880 7420 0 0 {name=l678 lab=pbias}
C {lab_pin.sym} 920 7450 0 1 {name=l679 lab=nb_ls}
C {lab_pin.sym} 920 7420 0 1 {name=l680 lab=vdd}
T {0.56 of MPL: the base, under the least that the DAC leaves} 840 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 7420 0 0 {name=MXLM l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 7390 0 1 {name=l681 lab=vdd}
C {lab_pin.sym} 1180 7420 0 0 {name=l682 lab=xd}
C {lab_pin.sym} 1220 7450 0 1 {name=l683 lab=nb_ls}
C {lab_pin.sym} 1220 7420 0 1 {name=l684 lab=vdd}
T {0.63 of MXL: the drain control's share in the base} 1140 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 7420 0 0 {name=MNLM l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 7390 0 1 {name=l685 lab=nb_ls}
C {lab_pin.sym} 1480 7420 0 0 {name=l686 lab=nb_ls}
C {lab_pin.sym} 1520 7450 0 1 {name=l687 lab=vss}
C {lab_pin.sym} 1520 7420 0 1 {name=l688 lab=vss}
T {1:24 of M13/M14, as MNL} 1440 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 7420 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 7390 0 1 {name=l689 lab=d1p}
C {lab_pin.sym} 1800 7450 0 1 {name=l690 lab=vss}
T {wiring from the core's d1p, about 40 um} 1740 7470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 7420 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 7390 0 1 {name=l691 lab=d1n}
C {lab_pin.sym} 2100 7450 0 1 {name=l692 lab=vss}
T {matches CWP} 2040 7470 0 0 0.2 0.2 {}
T {M1 drain target from M1's own threshold} 0 7650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7760 0 0 {name=MS l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7730 0 1 {name=l700 lab=vdd}
C {lab_pin.sym} -20 7760 0 0 {name=l701 lab=vcm_if}
C {lab_pin.sym} 20 7790 0 1 {name=l702 lab=dv}
C {lab_pin.sym} 20 7760 0 1 {name=l703 lab=vss}
T {M1's fingers, so dv = vcm_if less a threshold: M1's Vdsat plus 0.12 to 0.17 V at every corner} -60 7810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 7760 0 0 {name=MSK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 7730 0 1 {name=l704 lab=dv}
C {lab_pin.sym} 280 7760 0 0 {name=l705 lab=nbias}
C {lab_pin.sym} 320 7790 0 1 {name=l706 lab=vss}
C {lab_pin.sym} 320 7760 0 1 {name=l707 lab=vss}
T {about 1 uA: MS sits far below threshold, where its Vgs falls with temperature as M1's Vdsat rises} 240 7810 0 0 0.2 0.2 {}
