v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@rf_in @@rf_out @@mix_out @@iref @@pd @@lp @@vdd @@vss weilna"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 110 130 110 {}
L 4 -130 -70 -130 110 {}
L 4 130 -70 130 110 {}
L 4 -150 -40 -130 -40 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 0 -90 0 -70 {}
L 4 0 110 0 130 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rf_in dir=in sim_pinnumber=1}
B 5 147.5 -42.5 152.5 -37.5 {name=rf_out dir=out sim_pinnumber=2}
B 5 147.5 -2.5 152.5 2.5 {name=mix_out dir=out sim_pinnumber=3}
B 5 -152.5 -2.5 -147.5 2.5 {name=iref dir=in sim_pinnumber=4}
B 5 -152.5 37.5 -147.5 42.5 {name=pd dir=in sim_pinnumber=5}
B 5 -152.5 77.5 -147.5 82.5 {name=lp dir=in sim_pinnumber=6}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout sim_pinnumber=7}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout sim_pinnumber=8}
T {rf_in} -125 -47 0 0 0.2 0.2 {}
T {rf_out} 125 -47 0 1 0.2 0.2 {}
T {mix_out} 125 -7 0 1 0.2 0.2 {}
T {iref} -125 -7 0 0 0.2 0.2 {}
T {pd} -125 33 0 0 0.2 0.2 {}
T {lp} -125 73 0 0 0.2 0.2 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
T {vss} 5 92 0 0 0.2 0.2 {}
T {weilna} -45 35 0 0 0.3 0.3 {}
T {2.4 GHz LNA} -42 62 0 0 0.15 0.15 {}
T {@name} -130 -92 0 0 0.2 0.2 {}
