* ----------------------------------------------------------------------------
* core_blocks.spice: small gazlna with a hierarchical core
* ----------------------------------------------------------------------------
* Hand-written in the form of the schematic: a cascode of main, high-gain
* and steering units and a gain-step cell that passes vb2 to their gates.

.subckt stage_input lg ls d1 vb1 vss
xcin lg g1 cap_cmim w=10u l=10u
xrb  vb1 g1 vss rppd w=0.5u l=38u b=0       $ gate bias
xm1a d1 g1 ls vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1b d1 g1 ls vss sg13_lv_nmos w=8u l=0.13u
+ ng=2
xcd1 d1 vss cap_cmim w=5u l=5u
.ends stage_input

.subckt stage_cascode s2 d2 vb2 vbh vbl vdd vss
xm2_m  d2  vb2 s2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xm2_h1 d2  vbh s2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xm2_s1 vdd vbl s2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xcs2   s2  vss cap_cmim w=5u l=5u
xcbyp  vb2 vss cap_cmim w=20u l=20u
.ends stage_cascode

.subckt stage_tank d2 rfout vdd vss
xrd  vdd d2 vss rppd w=4u l=8u b=0
xcc  d2 rfout cap_cmim w=20u l=20u
.ends stage_tank

.subckt stage_bias iref en vb1 vb2 vdd vss
xmr  iref iref nr vss sg13_lv_nmos w=4u l=1u
xmsw nr en vss vss sg13_lv_nmos w=4u l=0.13u
xrl  vb1 vb2 vss rppd w=0.5u l=10u b=0
.ends stage_bias

.subckt stage_step hg en vb2 vbh vbl vdd vss
xmpa hgn hg  vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpb hgn en  vdd vdd sg13_lv_pmos w=1u l=0.13u
xmna hgn hg  nna vss sg13_lv_nmos w=1u l=0.13u
xmnb nna en  vss vss sg13_lv_nmos w=1u l=0.13u
xmpi hgp hgn vdd vdd sg13_lv_pmos w=1u l=0.13u
xmni hgp hgn vss vss sg13_lv_nmos w=0.5u l=0.13u
xmph vb2 hgn vbh vdd sg13_lv_pmos w=60u l=0.13u ng=12
xmpl vb2 hgp vbl vdd sg13_lv_pmos w=60u l=0.13u ng=12
xmdh vbh hgn vss vss sg13_lv_nmos w=0.5u l=4u
xmdl vbl hgp vss vss sg13_lv_nmos w=0.5u l=4u
.ends stage_step

.subckt lna_core lg ls d1 s2 d2 rfout iref en hg vdd vss
xinput   lg ls d1 vb1 vss              stage_input
xcascode s2 d2 vb2 vbh vbl vdd vss     stage_cascode
xtank    d2 rfout vdd vss              stage_tank
xbias    iref en vb1 vb2 vdd vss       stage_bias
xstep    hg en vb2 vbh vbl vdd vss     stage_step
.ends lna_core

.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

.subckt gazlna rfin rfout iref en hg vdd vss
xlg   rfin lg  coil l=5n
xls   ls   vss coil l=1.75n
xlm   d1   s2  coil l=7n
xld   vdd  d2  coil l=4n
xcore lg ls d1 s2 d2 rfout iref en hg vdd vss lna_core
.ends gazlna
