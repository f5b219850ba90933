v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* lna_core_ports.sch  lna_core alone, each pin on a port of its own name
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -160 -40 -120 -40 {lab=lg}
N -160 0 -120 0 {lab=iref}
N -160 20 -120 20 {lab=en}
N -160 40 -120 40 {lab=hg}
N 120 -40 160 -40 {lab=rfout}
N -40 -140 -40 -100 {lab=d1}
N 0 -140 0 -100 {lab=s2}
N 40 -140 40 -100 {lab=d2}
N 80 -140 80 -100 {lab=vdd}
N -40 100 -40 140 {lab=ls}
N 40 100 40 140 {lab=vss}
C {lna_core.sym} 0 0 0 0 {name=xcore}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=lg}
C {ipin.sym} -160 0 0 0 {name=p2 lab=iref}
C {ipin.sym} -160 20 0 0 {name=p3 lab=en}
C {ipin.sym} -160 40 0 0 {name=p4 lab=hg}
C {opin.sym} 160 -40 0 0 {name=p5 lab=rfout}
C {iopin.sym} -40 -140 3 0 {name=p6 lab=d1}
C {iopin.sym} 0 -140 3 0 {name=p7 lab=s2}
C {iopin.sym} 40 -140 3 0 {name=p8 lab=d2}
C {iopin.sym} 80 -140 3 0 {name=p9 lab=vdd}
C {iopin.sym} -40 140 1 0 {name=p10 lab=ls}
C {iopin.sym} 40 140 1 0 {name=p11 lab=vss}
