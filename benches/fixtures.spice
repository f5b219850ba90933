* ------------------------------------------------------------------------
* fixtures.spice  bench-only mixer load and reference mirror
* ------------------------------------------------------------------------

* ------------------------------------------------------------- mixer
* Four passive-mixer switches at their drawn size, sources on rf, gates
* at the LO mid level, so they sit in the state passed twice a cycle.
.subckt mixer_fixture rf lo cm vss
xwire rf  vss cparasitic c=20f                              $ core-to-mixer wire
xrrf  rf  cm  vss rppd w=0.5u l=38u b=0                      $ 20 kohm common-mode feed
xsw1  bb1 g1  rf  vss sg13_lv_nmos w=10u l=0.13u ng=5       $ switch, 5 x 2 um
xsw2  bb2 g2  rf  vss sg13_lv_nmos w=10u l=0.13u ng=5       $ switch
xsw3  bb3 g3  rf  vss sg13_lv_nmos w=10u l=0.13u ng=5       $ switch
xsw4  bb4 g4  rf  vss sg13_lv_nmos w=10u l=0.13u ng=5       $ switch
xrg1  lo  g1  vss rppd w=2u l=0.62u b=0                      $ 100 ohm LO feed
xrg2  lo  g2  vss rppd w=2u l=0.62u b=0                      $ 100 ohm LO feed
xrg3  lo  g3  vss rppd w=2u l=0.62u b=0                      $ 100 ohm LO feed
xrg4  lo  g4  vss rppd w=2u l=0.62u b=0                      $ 100 ohm LO feed
xrb1  bb1 cm  vss rppd w=0.5u l=38u b=0                      $ 20 kohm baseband load
xrb2  bb2 cm  vss rppd w=0.5u l=38u b=0                      $ 20 kohm baseband load
xrb3  bb3 cm  vss rppd w=0.5u l=38u b=0                      $ 20 kohm baseband load
xrb4  bb4 cm  vss rppd w=0.5u l=38u b=0                      $ 20 kohm baseband load
xcb1  bb1 vss cap_cmim w=18u l=18u                           $ 0.5 pF baseband filter
xcb2  bb2 vss cap_cmim w=18u l=18u                           $ 0.5 pF baseband filter
xcb3  bb3 vss cap_cmim w=18u l=18u                           $ 0.5 pF baseband filter
xcb4  bb4 vss cap_cmim w=18u l=18u                           $ 0.5 pF baseband filter
.ends mixer_fixture

* ------------------------------------------------------------- reference
* An ideal 10 uA feeds a PMOS mirror, so iref has a real compliance and
* rises to vdd when the block opens its reference path.
.subckt iref_mirror out vdd vss
iref  nd  vss 10u
xmpd  nd  nd  vdd vdd sg13_lv_pmos w=4u l=1u                $ mirror diode
xmpo  out nd  vdd vdd sg13_lv_pmos w=4u l=1u                $ mirror output
.ends iref_mirror
