v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* xschem_open_pin.sch  gazlna with hg left open, which must fail
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -160 -40 -120 -40 {lab=rfin}
N -160 0 -120 0 {lab=iref}
N -160 20 -120 20 {lab=en}
N 120 -40 160 -40 {lab=rfout}
N 0 -140 0 -100 {lab=vdd}
N 0 100 0 140 {lab=vss}
C {gazlna.sym} 0 0 0 0 {name=xdut}
C {iopin.sym} -160 -40 2 0 {name=p1 lab=rfin}
C {iopin.sym} -160 0 2 0 {name=p2 lab=iref}
C {iopin.sym} -160 20 2 0 {name=p3 lab=en}
C {iopin.sym} 160 -40 0 0 {name=p4 lab=rfout}
C {iopin.sym} 0 -140 3 0 {name=p5 lab=vdd}
C {iopin.sym} 0 140 1 0 {name=p6 lab=vss}
