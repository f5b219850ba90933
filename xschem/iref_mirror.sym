v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* iref_mirror.sym  bench-only 10 uA reference from a PMOS mirror
* ------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist iref_mirror"
template="name=xref"
description="bench only: 10 uA reference through a PMOS mirror, subcircuit iref_mirror of benches/fixtures.spice"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 100 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=1}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout sim_pinnumber=2}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout sim_pinnumber=3}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -6 0 0 0.2 0.2 {}
T {bench only} -75 10 0 0 0.2 0.2 {}
T {@name} 85 -66 0 0 0.2 0.2 {}
