* ------------------------------------------------------------------------
* safe_input_top.spice  small amplifier for the device groups of M1 and M2
* ------------------------------------------------------------------------

.subckt lna_input lg ls d1 vb1 vss
xcin  lg  g1  cap_cmim w=45u l=45u
xrb   vb1 g1  vss rppd w=0.5u l=30u b=0
xm1_1 d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
xm1_2 d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
.ends lna_input

.subckt lna_cascode s2 d2 vb2 vbl vdd vss
xm2_m  d2  vb2 s2 vss sg13_lv_nmos w=32u l=0.13u ng=8 rfmode=1
xm2_s1 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8
xm2_s2 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends lna_cascode

.subckt lna_bias vb1 vb2 vbl vdd vss
xmb vb1 vb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
rb2 vdd vb2 10k
rbl vdd vbl 10k
.ends lna_bias

.subckt lna_core lg ls d1 s2 d2 vdd vss
xinput   lg ls d1 vb1 vss           lna_input
xcascode s2 d2 vb2 vbl vdd vss      lna_cascode
xbias    vb1 vb2 vbl vdd vss        lna_bias
.ends lna_core

.subckt gazlna rfin rfout iref en hg vdd vss
rlg   rfin lg  1
rls   ls   vss 1
rlm   d1   s2  1
rld   vdd  d2  1
xcore lg ls d1 s2 d2 vdd vss lna_core
.ends gazlna
