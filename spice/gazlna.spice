* ------------------------------------------------------------------------
* gazlna.spice  2.44 GHz LNA, core and off-core coils
* ------------------------------------------------------------------------

.include coil.spice
.include sg13g2_esd.lib
.include lna_core.spice

* ------------------------------------------------------------- coils
* Global, so that the interstage bench builds the same top around lna_core.
.param coil_lg = 12.0n         $ tunes out Cgs1 with Ls at 2.44 GHz, no Cex
.param coil_ls = 1.1n          $ Re(Zin) of 50 ohm with Lm and the pi in place
.param coil_lm = 7n            $ pi resonance 2.54 to 2.72 GHz extracted, least NF at ss_hot with Cd1 and Cs2
.param coil_ld = 4n            $ resonates the d2 node with Ct at 2.44 GHz

.subckt gazlna rfin rfout iref en hg vdd vss
xlg   rfin lg  coil l={coil_lg}
xls   ls   vss coil l={coil_ls}
xlm   d1   s2  coil l={coil_lm}
xld   vdd  d2  coil l={coil_ld}
xcore lg ls d1 s2 d2 rfout iref en hg vdd vss lna_core

* ------------------------------------------------------------- ESD
* The kit's pair, pins in the order VDD PAD VSS. They stand in for the
* pad ring's diodes, so the match absorbs their capacitance.
xesdp vdd rfin vss diodevdd_2kv               $ 2 kV pair, about 22 fF at bias
xesdn vdd rfin vss diodevss_2kv               $ 2 kV pair, about 33 fF at bias
.ends gazlna
