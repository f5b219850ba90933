* ------------------------------------------------------------------------
* lna_core.spice  drawn core of gazlna, coils outside
* ------------------------------------------------------------------------

.include lna_input.spice
.include lna_cascode.spice
.include lna_tank.spice
.include lna_bias.spice
.include lna_step.spice

.subckt lna_core lg ls d1 s2 d2 rfout iref en hg vdd vss
xinput   lg ls d1 vb1 vss              lna_input
xcascode s2 d2 vb2 vbh vbl vdd vss     lna_cascode
xtank    d2 rfout vdd vss              lna_tank
xbias    iref en vb1 vb2 vdd vss       lna_bias
xstep    hg en vb2 vbh vbl vdd vss     lna_step
.ends lna_core
