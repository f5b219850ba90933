* ------------------------------------------------------------------------
* lna_tank.spice  de-Q resistor, trim and coupling capacitors of the load
* ------------------------------------------------------------------------

.subckt lna_tank d2 rfout vdd vss

xrdeq vdd d2  vss rppd w=4u l=30u b=0         $ 2.0 kohm, gain and fom with the tank near the band, damps d2 against the cascode's negative conductance
xct   d2  vdd cap_cmim w=20u l=20u            $ 0.6 pF, puts d2 with Ld and the node just above the band, for the least gain and tilt over corners
xcc   d2  rfout cap_cmim w=58u l=58u          $ 5 pF, 13 ohm in series with the mixer sources

.ends lna_tank
