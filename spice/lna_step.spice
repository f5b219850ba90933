* ------------------------------------------------------------------------
* lna_step.spice  gain-step gate switches of the cascode groups
* ------------------------------------------------------------------------
* hg is gated with en by a NAND, so a floating hg draws no current while
* the block is off. With en low vb2 is held at vss by lna_bias, so vbl,
* which then follows vb2, is at vss as well. The group gates have no
* bypass of their own: their AC ground is Cbyp through the PMOS halves,
* and the charge of a group's gates at an hg edge comes out of Cbyp.

.subckt lna_step hg en vb2 vbh vbl vdd vss

* NAND of hg and en, low in high gain
xmpa   hgn hg  vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ minimum CMOS, hg is static
xmpb   hgn en  vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ minimum CMOS
xmna   hgn hg  nna vss sg13_lv_nmos w=1u   l=0.13u          $ series pair at twice the inverter's width
xmnb   nna en  vss vss sg13_lv_nmos w=1u   l=0.13u          $ series pair

* inverter, high in high gain
xmpi   hgp hgn vdd vdd sg13_lv_pmos w=1u   l=0.13u          $ minimum CMOS
xmni   hgp hgn vss vss sg13_lv_nmos w=0.5u l=0.13u          $ minimum CMOS

* vb2 to vbh in high gain
xmnh   vb2 hgp vbh vss sg13_lv_nmos w=8u   l=0.13u ng=2      $ NMOS half, weak near vb2, keeps the gate passing at ff and 1.32 V
xmph   vb2 hgn vbh vdd sg13_lv_pmos w=120u l=0.13u ng=24    $ PMOS half, about 40 ohm into Cbyp for the four units' gates, its gate charge within the vb2 budget

* vb2 to vbl in low gain
xmnl   vb2 hgn vbl vss sg13_lv_nmos w=8u   l=0.13u ng=2      $ NMOS half, as in the high-gain gate
xmpl   vb2 hgp vbl vdd sg13_lv_pmos w=120u l=0.13u ng=24    $ PMOS half, as in the high-gain gate, so both edges move the same charge

* hold the idle group off
xmdh   vbh hgn vss vss sg13_lv_nmos w=0.5u l=4u             $ about 10 uA, slow enough that the outgoing group carries M1's current until the other has taken it
xmdl   vbl hgp vss vss sg13_lv_nmos w=0.5u l=4u             $ as xmdh, so s2 does not fall when the groups change over

.ends lna_step
