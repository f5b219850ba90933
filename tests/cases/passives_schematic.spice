* passives_schematic.spice: two-level schematic with MIM capacitors and poly resistors

.subckt stage in out vb vss
xcin  in   g    cap_cmim w=20u l=20u                         $ coupling into the gate
xrb   vb   g    vss rppd w=0.5u l=10u b=0                     $ gate bias from vb
xm    out  g    vss vss sg13_lv_nmos w=8u l=0.13u ng=2        $ two fingers of 4 um
xcd   out  vss  cap_cmim w=10u l=10u                         $ shunt at the drain
.ends stage

.subckt amp in out vb vss
xa    in   mid  vb  vss stage
xb    mid  out  vb  vss stage
xcf   out  vss  cap_cmim w=12u l=12u                         $ beside xb_xcd, told apart by its size alone
xcb   vb   vss  cap_cmim w=20u l=20u                         $ bypass, the size of xcin
.ends amp
