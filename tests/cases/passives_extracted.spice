* passives_extracted.spice: amp of passives_schematic.spice in Magic's form
.subckt amp in out vb vss
X0 mid xa_g vss vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0
X1 vss xa_g mid vss sg13_lv_nmos ad=0.78p pd=4.39u as=1.4p ps=8.7u w=4u l=0.13u pre_layout=0
X2 out xb_g vss vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0
X3 vss xb_g out vss sg13_lv_nmos ad=0.78p pd=4.39u as=1.4p ps=8.7u w=4u l=0.13u pre_layout=0
X4 in xa_g cap_cmim l=20u w=20u
X5 xa_g vb vss rppd l=10u w=0.5u
X6 mid vss cap_cmim l=10u w=10u
X7 mid xb_g cap_cmim l=20u w=20u
X8 vb xb_g vss rppd l=10u w=0.5u
X9 out vss cap_cmim l=10u w=10u
X10 out vss cap_cmim l=12u w=12u
X11 vb vss cap_cmim l=20u w=20u
C0 out vss 3.1e-15
C1 xa_g vss 0.8e-15
.ends amp
