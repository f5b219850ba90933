* ------------------------------------------------------------------------
* lna_tank.spice  de-Q resistor, trim and coupling capacitors of the load
* ------------------------------------------------------------------------

.subckt lna_tank d2 rfout vdd vss

xrdeq vdd d2  vss rppd w=4u l=24u b=0         $ 1.6 kohm, the gain and load noise at 0.8 mA, damps d2 against the cascode's negative conductance
xct   d2  vdd cap_cmim w=20u l=20u            $ 0.6 pF, tunes Ld = 4 nH to 2.44 GHz with the node and the wider M2
xcc   d2  rfout cap_cmim w=58u l=58u          $ 5 pF, 13 ohm in series with the mixer sources

.ends lna_tank
