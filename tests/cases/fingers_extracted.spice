* fingers_extracted.spice: steer of fingers_schematic.spice in Magic's form
.subckt steer d g s vss
X0 d g s vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X1 s g d vss sg13_lv_nmos ad=1.4p pd=8.7u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X2 d vbh s vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X3 s vbh d vss sg13_lv_nmos ad=1.4p pd=8.7u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X4 d vbh s vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X5 s vbh d vss sg13_lv_nmos ad=1.4p pd=8.7u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X6 g xmain_hold vss vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X7 xmain_hold xmain_hold vss vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X8 vbh xh1_hold vss vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X9 xh1_hold xh1_hold vss vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X10 vbh xh2_hold vss vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X11 xh2_hold xh2_hold vss vss sg13_lv_nmos ad=0.35p pd=2.7u as=0.35p ps=2.7u w=1u l=0.13u pre_layout=0
X12 g g vbh vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X13 vbh g g vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X14 vss vss vss vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0
C0 d vss 2.5e-14
C1 vbh vss 1.2e-15
.ends steer
