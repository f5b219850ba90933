v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* gazlna_bench.sch  gazlna between its 50 ohm source and mixer load
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -340 -40 -320 -40 {lab=src}
N -320 -40 -300 -40 {lab=src}
N -240 -40 -180 -40 {lab=rfin}
N -180 -40 -120 -40 {lab=rfin}
N -160 0 -120 0 {lab=iref}
N -160 20 -120 20 {lab=en}
N -160 40 -120 40 {lab=hg}
N 0 -140 0 -100 {lab=vdd}
N 120 -40 200 -40 {lab=rfout}
N 200 -40 300 -40 {lab=rfout}
N 260 -20 300 -20 {lab=lo}
N 260 0 300 0 {lab=cm}
N -200 160 -160 160 {lab=iref}
N -300 60 -300 90 {lab=vddr}
N -560 280 -560 310 {lab=vdd}
N -460 280 -460 310 {lab=vddr}
N -360 280 -360 310 {lab=lo}
N -260 280 -260 310 {lab=cm}
N -160 280 -160 310 {lab=en0}
N -100 280 -60 280 {lab=en}
N 40 280 40 310 {lab=hg0}
N 100 280 140 280 {lab=hg}
C {gazlna.sym} 0 0 0 0 {name=xdut}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {lab_wire.sym} -180 -40 0 0 {name=l2 sig_type=std_logic lab=rfin}
C {lab_pin.sym} -160 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} -160 20 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -160 40 0 0 {name=l5 sig_type=std_logic lab=hg}
C {lab_pin.sym} 0 -140 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 200 -40 0 0 {name=l7 sig_type=std_logic lab=rfout}
C {vsource.sym} -340 -10 0 0 {name=vs value="dc 0 ac 1" savecurrent=false}
C {gnd.sym} -340 20 0 0 {name=l8 lab=0}
C {lab_wire.sym} -320 -40 0 0 {name=l9 sig_type=std_logic lab=src}
C {res.sym} -270 -40 3 0 {name=rs value="50 noisy=0"}
C {mixer_fixture.sym} 380 -20 0 0 {name=xmixer}
C {lab_pin.sym} 260 -20 0 0 {name=l10 sig_type=std_logic lab=lo}
C {lab_pin.sym} 260 0 0 0 {name=l11 sig_type=std_logic lab=cm}
C {gnd.sym} 380 40 0 0 {name=l12 lab=0}
C {iref_mirror.sym} -300 160 0 0 {name=xref}
C {lab_pin.sym} -160 160 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} -300 60 1 0 {name=l14 sig_type=std_logic lab=vddr}
C {gnd.sym} -300 230 0 0 {name=l15 lab=0}
C {vsource.sym} -560 340 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -560 280 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {gnd.sym} -560 370 0 0 {name=l17 lab=0}
C {vsource.sym} -460 340 0 0 {name=vref value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -460 280 1 0 {name=l18 sig_type=std_logic lab=vddr}
C {gnd.sym} -460 370 0 0 {name=l19 lab=0}
C {vsource.sym} -360 340 0 0 {name=vlo value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -360 280 1 0 {name=l20 sig_type=std_logic lab=lo}
C {gnd.sym} -360 370 0 0 {name=l21 lab=0}
C {vsource.sym} -260 340 0 0 {name=vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -260 280 1 0 {name=l22 sig_type=std_logic lab=cm}
C {gnd.sym} -260 370 0 0 {name=l23 lab=0}
C {vsource.sym} -160 340 0 0 {name=ven value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -160 280 0 0 {name=l24 sig_type=std_logic lab=en0}
C {res.sym} -130 280 3 0 {name=ren value=1k}
C {lab_pin.sym} -60 280 0 1 {name=l25 sig_type=std_logic lab=en}
C {gnd.sym} -160 370 0 0 {name=l26 lab=0}
C {vsource.sym} 40 340 0 0 {name=vhg value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 280 0 0 {name=l27 sig_type=std_logic lab=hg0}
C {res.sym} 70 280 3 0 {name=rhg value=1k}
C {lab_pin.sym} 140 280 0 1 {name=l28 sig_type=std_logic lab=hg}
C {gnd.sym} 40 370 0 0 {name=l29 lab=0}
C {code_shown.sym} -560 440 0 0 {name=deck only_toplevel=true format="tcleval(@value )" value="* The kit's .spiceinit in the run folder finds these libraries and loads
* the OSDI models, as in the kit's own test schematics.
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include [file normalize [xschem get current_dirname]/../spice/gazlna.spice]
.include [file normalize [xschem get current_dirname]/../benches/fixtures.spice]

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1000
print idd_ma
.endc
"}
