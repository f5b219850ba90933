* coupling_core.spice: every net that layout/coupling.py names, in Magic's form
.subckt lna_core lg ls d1 s2 d2 rfout iref en hg vdd vss
X0 d1 xinput_g1 ls vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X1 d2 vbh s2 vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X2 vdd vbl s2 vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X3 xbias_enb en vss vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=0.5u l=0.13u pre_layout=0
X4 xstep_hgn hg xstep_nna vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=1u l=0.13u pre_layout=0
X5 xstep_hgp xstep_hgn vss vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=0.5u l=0.13u pre_layout=0
X6 lg xinput_g1 cap_cmim l=45u w=45u
Cw0 d2 s2 3.0e-15
Cw1 s2 d2 1.5f
Cw2 hg xinput_g1 1.2e-15
Cw3 xinput_g1 hg 0.3e-15
Cw4 s2 vdd 4.0e-15
Cw5 d2 vbh 2.0e-15
Cw6 d2 vbl 1.0e-15
Cw7 en d1 0.5e-15
Cw8 vss d2 3.0e-14
Rfloat0 net_1 0 1e15
.ends lna_core
