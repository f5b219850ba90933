* ------------------------------------------------------------------------
* gazlna.spice  2.44 GHz LNA, core and off-core coils
* ------------------------------------------------------------------------

.include coil.spice
.include sg13g2_esd.lib
.include lna_core.spice

* ------------------------------------------------------------- coils
* Global, so that the interstage bench builds the same top around lna_core.
.param coil_lg = 11.0n         $ tunes out Cgs1 and Cex with Ls, centres the input reactance over corners and modes
.param coil_ls = 1.95n         $ Re(Zin) of 50 ohm with Cex, Lm and the pi in place
.param coil_lm = 7n            $ pi resonance 2.48 to 2.64 GHz extracted, least NF at ss_hot with Cd1 and Cs2
.param coil_ld = 4.8n          $ with Ct, the least gain at least 17 dB over the coil tolerance at every corner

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
