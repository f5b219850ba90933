v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* gazlna.sym  2.44 GHz LNA block with its coils and ESD pair
* ------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name @pinlist gazlna"
template="name=xdut"
description="2.44 GHz LNA hard block, subcircuit gazlna of spice/gazlna.spice"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 120 -40 100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rfin dir=in sim_pinnumber=1}
B 5 117.5 -42.5 122.5 -37.5 {name=rfout dir=out sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in sim_pinnumber=3}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in sim_pinnumber=4}
B 5 -122.5 37.5 -117.5 42.5 {name=hg dir=in sim_pinnumber=5}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=7}
T {rfin} -95 -46 0 0 0.2 0.2 {}
T {rfout} 95 -46 0 1 0.2 0.2 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
T {en} -95 14 0 0 0.2 0.2 {}
T {hg} -95 34 0 0 0.2 0.2 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -96 0 0 0.2 0.2 {}
