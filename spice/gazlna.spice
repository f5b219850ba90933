* ------------------------------------------------------------------------
* gazlna.spice  2.44 GHz LNA, core and off-core coils
* ------------------------------------------------------------------------

.include coil.spice
.include lna_core.spice

* ------------------------------------------------------------- coils
* Global, so that the interstage bench builds the same top around lna_core.
.param coil_lg = 4.96n         $ tunes out Cgs1 + Cex with Ls at 2.44 GHz
.param coil_ls = 1.75n         $ Re(Zin) of 50 ohm with Lm in place
.param coil_lm = 7n            $ pi resonance 2.61 to 2.77 GHz extracted, least NF at ss_hot
.param coil_ld = 4n            $ resonates the d2 node with Ct at 2.44 GHz

.subckt gazlna rfin rfout iref en hg vdd vss
xlg   rfin lg  coil l={coil_lg}
xls   ls   vss coil l={coil_ls}
xlm   d1   s2  coil l={coil_lm}
xld   vdd  d2  coil l={coil_ld}
xcore lg ls d1 s2 d2 rfout iref en hg vdd vss lna_core
.ends gazlna
