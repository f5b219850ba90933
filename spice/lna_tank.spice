* ------------------------------------------------------------------------
* lna_tank.spice  de-Q resistor, trim and coupling capacitors of the load
* ------------------------------------------------------------------------

.subckt lna_tank d2 rfout vdd vss

xrdeq vdd d2  vss rppd w=4u l=13u b=0         $ 850 ohm, with Ld's 610 ohm and the mixer sets 19 dB, tank Q near 5
xct   d2  vdd cap_cmim w=23u l=23u            $ 0.8 pF, tunes Ld = 4 nH to 2.44 GHz with the node
xcc   d2  rfout cap_cmim w=58u l=58u          $ 5 pF, 13 ohm in series with the mixer sources

.ends lna_tank
