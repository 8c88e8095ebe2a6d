* core, extracted by Magic
.subckt core ifp d1p lgp outp vdd vss
X0 d1p ifp vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 vss ifp d1p vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 vss d1p xgm_fsp xgm_fsp sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 xgm_fsp d1p vss xgm_fsp sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 xgm_fsp net_n1_5_n20 vss rsil l=10u w=2u
X5 ifp net_n1_5_n20 vss rsil l=30u w=2u
X6 outp lgp d1p vss sg13_lv_nmos ad=1.3p pd=7.26u as=1.3p ps=7.26u w=5u l=0.18u pre_layout=0
X7 d1p lgp outp vss sg13_lv_nmos ad=1.3p pd=7.26u as=1.3p ps=7.26u w=5u l=0.18u pre_layout=0
X8 vdd net_4_2_n3 vss rsil l=60u w=4u
X9 outp net_4_2_n3 vss rsil l=20u w=4u
X10 vss vss vss rsil l=15u w=2u
Cw0 d1p ifp 2e-15
Cw1 d1p vss 1e-14
Cw2 outp d1p 3f
Cw3 ifp vss 5e-15
Cw4 ifp net_7_1_n18 1e-15
Cw5 xgm_fsp vss 7e-15
Cw6 net_n1_5_n20 vss 4e-15
Cw7 vss net_4_2_n3 8e-15
Cw8 outp vss 2e-14
Cw9 vdd vss 3e-14
Cw10 lgp vss 4e-15
Cw11 lgp
+ outp 0.5f
Rfloat0 net_7_1_n18 0 1e15
.ends core
