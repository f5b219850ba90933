v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* mixer_fixture.sym  bench-only passive mixer load on rfout
* ------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist mixer_fixture"
template="name=xmixer"
description="bench only: four passive-mixer switches, subcircuit mixer_fixture of benches/fixtures.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rf dir=in sim_pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=lo dir=in sim_pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=cm dir=in sim_pinnumber=3}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout sim_pinnumber=4}
T {rf} -55 -26 0 0 0.2 0.2 {}
T {lo} -55 -6 0 0 0.2 0.2 {}
T {cm} -55 14 0 0 0.2 0.2 {}
T {vss} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {bench only} 55 -6 0 1 0.2 0.2 {}
T {@name} 65 -56 0 0 0.2 0.2 {}
