v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/trim_dac.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=t4}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=t3}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=t2}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=t1}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=t0}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=d1p}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=d1n}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=pb_dac}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=pc_dac}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
T {bit 0, 1 unit} 3540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -420 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 3580 -420 0 0 {name=l2 lab=t0}
C {lab_pin.sym} 3620 -390 0 1 {name=l3 lab=t0_b}
C {lab_pin.sym} 3620 -420 0 1 {name=l4 lab=vdd}
T {complement of the code bit, light load} 3670 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l5 lab=t0_b}
C {lab_pin.sym} 3580 -300 0 0 {name=l6 lab=t0}
C {lab_pin.sym} 3620 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 3620 -300 0 1 {name=l8 lab=vss}
T {small inverter, static load} 3670 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -120 0 0 {name=MU0 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 3580 -120 0 0 {name=l10 lab=pb_dac}
C {lab_pin.sym} 3620 -90 0 1 {name=l11 lab=unit0}
C {lab_pin.sym} 3620 -120 0 1 {name=l12 lab=vdd}
T {1 unit of 16u/1u, 0.7 % current sigma a unit; mirrors the four-unit reference MPD} 3670 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 60 0 0 {name=MC0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l13 lab=unit0}
C {lab_pin.sym} 3580 60 0 0 {name=l14 lab=pc_dac}
C {lab_pin.sym} 3620 90 0 1 {name=l15 lab=tail0}
C {lab_pin.sym} 3620 60 0 1 {name=l16 lab=vdd}
T {8u/0.5u a unit, wide for a small Vdsat; holds the unit's drain where MPDC holds MPD's, whatever d1 does} 3670 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 240 0 0 {name=MSP0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 210 0 1 {name=l17 lab=tail0}
C {lab_pin.sym} 3480 240 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 3520 270 0 1 {name=l19 lab=d1p}
C {lab_pin.sym} 3520 240 0 1 {name=l20 lab=vdd}
T {1.5u a unit, on with its gate at vss: its source sits 0.6 to 0.72 V up, enough to keep it saturated at the d1 level and low enough to leave the cascode room at ss_cold} 3570 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 240 0 0 {name=MSN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 210 0 1 {name=l21 lab=tail0}
C {lab_pin.sym} 3930 240 0 0 {name=l22 lab=t0_b}
C {lab_pin.sym} 3970 270 0 1 {name=l23 lab=d1n}
C {lab_pin.sym} 3970 240 0 1 {name=l24 lab=vdd}
T {matches MSP0} 4020 230 0 0 0.2 0.2 {}
T {bit 1, 2 units} 2640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -420 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2680 -420 0 0 {name=l26 lab=t1}
C {lab_pin.sym} 2720 -390 0 1 {name=l27 lab=t1_b}
C {lab_pin.sym} 2720 -420 0 1 {name=l28 lab=vdd}
T {complement of the code bit, light load} 2770 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l29 lab=t1_b}
C {lab_pin.sym} 2680 -300 0 0 {name=l30 lab=t1}
C {lab_pin.sym} 2720 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2720 -300 0 1 {name=l32 lab=vss}
T {small inverter, static load} 2770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -120 0 0 {name=MU1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2680 -120 0 0 {name=l34 lab=pb_dac}
C {lab_pin.sym} 2720 -90 0 1 {name=l35 lab=unit1}
C {lab_pin.sym} 2720 -120 0 1 {name=l36 lab=vdd}
T {2 units of 16u/1u, 0.7 % current sigma a unit; mirrors the four-unit reference MPD} 2770 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 60 0 0 {name=MC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l37 lab=unit1}
C {lab_pin.sym} 2680 60 0 0 {name=l38 lab=pc_dac}
C {lab_pin.sym} 2720 90 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 2720 60 0 1 {name=l40 lab=vdd}
T {8u/0.5u a unit, wide for a small Vdsat; holds the unit's drain where MPDC holds MPD's, whatever d1 does} 2770 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 240 0 0 {name=MSP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 210 0 1 {name=l41 lab=tail1}
C {lab_pin.sym} 2580 240 0 0 {name=l42 lab=t1}
C {lab_pin.sym} 2620 270 0 1 {name=l43 lab=d1p}
C {lab_pin.sym} 2620 240 0 1 {name=l44 lab=vdd}
T {1.5u a unit, on with its gate at vss: its source sits 0.6 to 0.72 V up, enough to keep it saturated at the d1 level and low enough to leave the cascode room at ss_cold} 2670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 240 0 0 {name=MSN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 210 0 1 {name=l45 lab=tail1}
C {lab_pin.sym} 3030 240 0 0 {name=l46 lab=t1_b}
C {lab_pin.sym} 3070 270 0 1 {name=l47 lab=d1n}
C {lab_pin.sym} 3070 240 0 1 {name=l48 lab=vdd}
T {matches MSP1} 3120 230 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 -420 0 0 {name=l50 lab=t2}
C {lab_pin.sym} 1820 -390 0 1 {name=l51 lab=t2_b}
C {lab_pin.sym} 1820 -420 0 1 {name=l52 lab=vdd}
T {complement of the code bit, light load} 1870 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l53 lab=t2_b}
C {lab_pin.sym} 1780 -300 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 1820 -270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l56 lab=vss}
T {small inverter, static load} 1870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=MU2 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 -120 0 0 {name=l58 lab=pb_dac}
C {lab_pin.sym} 1820 -90 0 1 {name=l59 lab=unit2}
C {lab_pin.sym} 1820 -120 0 1 {name=l60 lab=vdd}
T {4 units of 16u/1u, 0.7 % current sigma a unit; mirrors the four-unit reference MPD} 1870 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MC2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=unit2}
C {lab_pin.sym} 1780 60 0 0 {name=l62 lab=pc_dac}
C {lab_pin.sym} 1820 90 0 1 {name=l63 lab=tail2}
C {lab_pin.sym} 1820 60 0 1 {name=l64 lab=vdd}
T {8u/0.5u a unit, wide for a small Vdsat; holds the unit's drain where MPDC holds MPD's, whatever d1 does} 1870 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 240 0 0 {name=MSP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=l65 lab=tail2}
C {lab_pin.sym} 1680 240 0 0 {name=l66 lab=t2}
C {lab_pin.sym} 1720 270 0 1 {name=l67 lab=d1p}
C {lab_pin.sym} 1720 240 0 1 {name=l68 lab=vdd}
T {1.5u a unit, on with its gate at vss: its source sits 0.6 to 0.72 V up, enough to keep it saturated at the d1 level and low enough to leave the cascode room at ss_cold} 1770 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 240 0 0 {name=MSN2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 210 0 1 {name=l69 lab=tail2}
C {lab_pin.sym} 2130 240 0 0 {name=l70 lab=t2_b}
C {lab_pin.sym} 2170 270 0 1 {name=l71 lab=d1n}
C {lab_pin.sym} 2170 240 0 1 {name=l72 lab=vdd}
T {matches MSP2} 2220 230 0 0 0.2 0.2 {}
T {bit 3, 8 units} 840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 -420 0 0 {name=l74 lab=t3}
C {lab_pin.sym} 920 -390 0 1 {name=l75 lab=t3_b}
C {lab_pin.sym} 920 -420 0 1 {name=l76 lab=vdd}
T {complement of the code bit, light load} 970 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l77 lab=t3_b}
C {lab_pin.sym} 880 -300 0 0 {name=l78 lab=t3}
C {lab_pin.sym} 920 -270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l80 lab=vss}
T {small inverter, static load} 970 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MU3 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 880 -120 0 0 {name=l82 lab=pb_dac}
C {lab_pin.sym} 920 -90 0 1 {name=l83 lab=unit3}
C {lab_pin.sym} 920 -120 0 1 {name=l84 lab=vdd}
T {8 units of 16u/1u, 0.7 % current sigma a unit; mirrors the four-unit reference MPD} 970 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MC3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l85 lab=unit3}
C {lab_pin.sym} 880 60 0 0 {name=l86 lab=pc_dac}
C {lab_pin.sym} 920 90 0 1 {name=l87 lab=tail3}
C {lab_pin.sym} 920 60 0 1 {name=l88 lab=vdd}
T {8u/0.5u a unit, wide for a small Vdsat; holds the unit's drain where MPDC holds MPD's, whatever d1 does} 970 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MSP3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l89 lab=tail3}
C {lab_pin.sym} 780 240 0 0 {name=l90 lab=t3}
C {lab_pin.sym} 820 270 0 1 {name=l91 lab=d1p}
C {lab_pin.sym} 820 240 0 1 {name=l92 lab=vdd}
T {1.5u a unit, on with its gate at vss: its source sits 0.6 to 0.72 V up, enough to keep it saturated at the d1 level and low enough to leave the cascode room at ss_cold} 870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 240 0 0 {name=MSN3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 210 0 1 {name=l93 lab=tail3}
C {lab_pin.sym} 1230 240 0 0 {name=l94 lab=t3_b}
C {lab_pin.sym} 1270 270 0 1 {name=l95 lab=d1n}
C {lab_pin.sym} 1270 240 0 1 {name=l96 lab=vdd}
T {matches MSP3} 1320 230 0 0 0.2 0.2 {}
T {bit 4, 16 units} -60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 -420 0 0 {name=l98 lab=t4}
C {lab_pin.sym} 20 -390 0 1 {name=l99 lab=t4_b}
C {lab_pin.sym} 20 -420 0 1 {name=l100 lab=vdd}
T {complement of the code bit, light load} 70 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l101 lab=t4_b}
C {lab_pin.sym} -20 -300 0 0 {name=l102 lab=t4}
C {lab_pin.sym} 20 -270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l104 lab=vss}
T {small inverter, static load} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MU4 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l106 lab=pb_dac}
C {lab_pin.sym} 20 -90 0 1 {name=l107 lab=unit4}
C {lab_pin.sym} 20 -120 0 1 {name=l108 lab=vdd}
T {16 units of 16u/1u, 0.7 % current sigma a unit; mirrors the four-unit reference MPD} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MC4 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l109 lab=unit4}
C {lab_pin.sym} -20 60 0 0 {name=l110 lab=pc_dac}
C {lab_pin.sym} 20 90 0 1 {name=l111 lab=tail4}
C {lab_pin.sym} 20 60 0 1 {name=l112 lab=vdd}
T {8u/0.5u a unit, wide for a small Vdsat; holds the unit's drain where MPDC holds MPD's, whatever d1 does} 70 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 240 0 0 {name=MSP4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 210 0 1 {name=l113 lab=tail4}
C {lab_pin.sym} -120 240 0 0 {name=l114 lab=t4}
C {lab_pin.sym} -80 270 0 1 {name=l115 lab=d1p}
C {lab_pin.sym} -80 240 0 1 {name=l116 lab=vdd}
T {1.5u a unit, on with its gate at vss: its source sits 0.6 to 0.72 V up, enough to keep it saturated at the d1 level and low enough to leave the cascode room at ss_cold} -30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 240 0 0 {name=MSN4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 210 0 1 {name=l117 lab=tail4}
C {lab_pin.sym} 330 240 0 0 {name=l118 lab=t4_b}
C {lab_pin.sym} 370 270 0 1 {name=l119 lab=d1n}
C {lab_pin.sym} 370 240 0 1 {name=l120 lab=vdd}
T {matches MSP4} 420 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4600 -120 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4600 -150 0 0 {name=l121 lab=d1p}
C {lab_pin.sym} 4600 -90 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 -120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4900 -150 0 0 {name=l123 lab=d1n}
C {lab_pin.sym} 4900 -90 0 0 {name=l124 lab=vss}
T {DAC wiring to d1p/d1n, about 40 um of metal 2} 4560 -40 0 0 0.2 0.2 {}
