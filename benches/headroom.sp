* gazlna headroom bench: saturation margins of the bias and M1
* ------------------------------------------------------------------------
* headroom.sp  VDS against VDsat at the operating point, schematic only
* ------------------------------------------------------------------------
* Device probes exist on the schematic only, so this deck is run with
* --schematic from benches/crossings.toml and never on the extraction.

.include ../spice/gazlna.spice
.include fixtures.spice

.param vdd=1.2

* ------------------------------------------------------------- supplies
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   {vdd}
ren   en0  en  1k
vhg   hg0  0   {vdd}
rhg   hg0  hg  1k
vlo   lo   0   {vdd/2}
vcm   cm   0   {vdd/2}

* ------------------------------------------------------------- circuit
rs    rfin 0   50
xdut   rfin rfout iref en hg vdd 0 gazlna
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
op

* input device and its replica
let vds_m1           = v(xdut.d1) - v(xdut.ls)
let vdsat_m1         = @n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vdss]
let m1_margin        = vds_m1 - vdsat_m1
let vds_m1r          = v(xdut.xcore.xbias.nr1) - v(xdut.xcore.xbias.nf)
let vdsat_m1r        = @n.xdut.xcore.xbias.xm1r_1.nsg13_lv_nmos[vdss]
let m1r_margin       = vds_m1r - vdsat_m1r
print vds_m1 vdsat_m1 m1_margin vds_m1r vdsat_m1r m1r_margin

* vb2 source
let vsd_vb2_source   = v(vdd) - v(xdut.xcore.vb2)
let vdsat_vb2_source = @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vdss]
let vb2_margin       = vsd_vb2_source - vdsat_vb2_source
print vsd_vb2_source vdsat_vb2_source vb2_margin
.endc

.end
