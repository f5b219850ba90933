* ------------------------------------------------------------------------
* lna_cascode.spice  steered common-gate cascode M2 with gate bypass
* ------------------------------------------------------------------------
* M2 is eleven equal units that share s2. The main unit always drives d2,
* the five high-gain units drive d2 in high gain only, and the five
* steering units, drains on vdd, conduct in low gain only. Six units
* conduct in either mode, so the current of M1 and the pi at s2 stay put
* while the share of the signal that reaches the tank falls to 1/6.

.subckt lna_cascode s2 d2 vb2 vbh vbl vdd vss

* main unit, gate on vb2
xm2_m  d2  vb2 s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ 1/6 of the conducting width, sets the step near 14 dB on the extraction

* high-gain units, gate on vbh
xm2_h1 d2  vbh s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ equal to the main unit, so the step is set by a count
xm2_h2 d2  vbh s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ high-gain unit
xm2_h3 d2  vbh s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ high-gain unit
xm2_h4 d2  vbh s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ high-gain unit
xm2_h5 d2  vbh s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ high-gain unit

* steering units, gate on vbl, drain on vdd
xm2_s1 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ same size as a high-gain unit, so VGS of M2 holds in low gain
xm2_s2 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ steering unit
xm2_s3 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ steering unit
xm2_s4 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ steering unit
xm2_s5 vdd vbl s2 vss sg13_lv_nmos w=32u l=0.13u ng=8  rfmode=1  $ steering unit

* interstage shunt at s2 and gate bypass
xcs2   s2  vss cap_cmim w=25.2u l=25.2u        $ 0.95 pF, second half of the pi with the eleven units' source capacitance, above the band at ss_hot
xcbyp  vb2 vss cap_cmim w=44u l=44u            $ 2.9 pF, about twelve times a group's gate charge with its gates, so vb2 moves by under 10 % at an hg edge

.ends lna_cascode
