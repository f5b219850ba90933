* ------------------------------------------------------------------------
* lna_input.spice  common-source input device M1 with its passives
* ------------------------------------------------------------------------

.subckt lna_input lg ls d1 vb1 vss

* input coupling and gate bias
xcin  lg  g1  cap_cmim w=45u l=45u            $ 3 pF, small enough to charge within 0.5 us from 10 uA
xrb   vb1 g1  vss rppd w=0.5u l=38u b=0        $ 20 kohm, with lna_bias a noise share under 0.01
xcex  g1  ls  cap_cmim w=14u l=14u            $ 0.3 pF, brings Cgs1 + Cex to 0.5 pF

* M1, 176 fingers of 1 um in eight instances, so RGO (40 ohm each) gives 5 ohm
xm1_1 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1, 10 uA per finger
xm1_2 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1
xm1_3 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1
xm1_4 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1
xm1_5 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1
xm1_6 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1
xm1_7 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1
xm1_8 d1 g1 ls vss sg13_lv_nmos w=22u l=0.13u ng=22 rfmode=1   $ 1/8 of M1

* interstage shunt at d1, the first half of the Cd1-Lm-Cs2 pi
xcd1  d1  vss cap_cmim w=24u l=24u            $ 0.86 pF, equal to Cs2, pi resonance with Lm at 2.44 GHz

.ends lna_input
