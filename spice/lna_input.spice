* ------------------------------------------------------------------------
* lna_input.spice  common-source input device M1 with its passives
* ------------------------------------------------------------------------

.subckt lna_input lg ls d1 vb1 vss

* input coupling and gate bias
xcin  lg  g1  cap_cmim w=45u l=45u            $ 3 pF, charged through Rb from the replica within 0.4 us
xrb   vb1 g1  vss rppd w=0.5u l=30u b=0        $ 16 kohm, charges Cin within the wake-up at 0.8 mA, a noise share near 0.02

* M1, 48 fingers of 4 um in twelve instances, so RGO (40 ohm each) gives 3.3 ohm
xm1_1  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1, 4 fingers of 4 um at 4.2 A/m, near the least NF at 0.8 mA
xm1_2  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_3  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_4  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_5  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_6  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_7  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_8  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_9  d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_10 d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_11 d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1
xm1_12 d1 g1 ls vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1   $ 1/12 of M1

* interstage shunt at d1, the first half of the Cd1-Lm-Cs2 pi
xcd1  d1  vss cap_cmim w=18.2u l=18.2u        $ 0.50 pF, least NF at ss_hot with Lm 10 % off and Cs2

* gate-source extension
xcex  g1  ls  cap_cmim w=5.8u l=5.8u          $ 0.05 pF, widens the match over coil tolerance, costs 0.2 dB of NF at tt

.ends lna_input
