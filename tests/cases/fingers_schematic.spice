* fingers_schematic.spice: two-level schematic of fingers_extracted.spice

.subckt unit d gate s vss
xm    d    gate s   vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1  $ two fingers
xpd   gate hold vss vss sg13_lv_nmos w=1u l=0.13u               $ gate on a net inside the unit
xhold hold hold vss vss sg13_lv_nmos w=1u l=0.13u               $ diode on the inner net
.ends unit

.subckt steer d g s vss
xmain d g   s   vss unit
xh1   d vbh s   vss unit                                        $ vbh is no port of steer
xh2   d vbh s   vss unit
xsw   g g   vbh vss sg13_lv_nmos w=4u l=0.13u ng=2              $ two fingers of 2 um
.ends steer
