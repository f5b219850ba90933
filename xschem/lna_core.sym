v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* lna_core.sym  drawn core of gazlna, coils outside
* ------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist lna_core"
template="name=xcore"
description="drawn core of gazlna, subcircuit lna_core of spice/lna_core.spice"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -40 80 -40 100 {}
L 4 -40 -100 -40 -80 {}
L 4 0 -100 0 -80 {}
L 4 40 -100 40 -80 {}
L 4 120 -40 100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 80 -100 80 -80 {}
L 4 40 80 40 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lg dir=in sim_pinnumber=1}
B 5 -42.5 97.5 -37.5 102.5 {name=ls dir=inout sim_pinnumber=2}
B 5 -42.5 -102.5 -37.5 -97.5 {name=d1 dir=inout sim_pinnumber=3}
B 5 -2.5 -102.5 2.5 -97.5 {name=s2 dir=inout sim_pinnumber=4}
B 5 37.5 -102.5 42.5 -97.5 {name=d2 dir=inout sim_pinnumber=5}
B 5 117.5 -42.5 122.5 -37.5 {name=rfout dir=out sim_pinnumber=6}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in sim_pinnumber=7}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in sim_pinnumber=8}
B 5 -122.5 37.5 -117.5 42.5 {name=hg dir=in sim_pinnumber=9}
B 5 77.5 -102.5 82.5 -97.5 {name=vdd dir=inout sim_pinnumber=10}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout sim_pinnumber=11}
T {lg} -95 -46 0 0 0.2 0.2 {}
T {ls} -40 64 0 0 0.2 0.2 {hcenter=true}
T {d1} -40 -76 0 0 0.2 0.2 {hcenter=true}
T {s2} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {d2} 40 -76 0 0 0.2 0.2 {hcenter=true}
T {rfout} 95 -46 0 1 0.2 0.2 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
T {en} -95 14 0 0 0.2 0.2 {}
T {hg} -95 34 0 0 0.2 0.2 {}
T {vdd} 80 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -96 0 0 0.2 0.2 {}
