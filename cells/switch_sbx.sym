v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {@symname} 0 95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 77.5 7.5 82.5 12.5 {name=PB dir=inout sim_pinnumber=1}
L 4 60 10 80 10 {}
T {PB} 55 4 0 1 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=LX dir=inout sim_pinnumber=2}
L 4 60 30 80 30 {}
T {LX} 55 24 0 1 0.18 0.18 {}
B 5 -82.5 7.5 -77.5 12.5 {name=GN dir=in sim_pinnumber=3}
L 4 -80 10 -60 10 {}
T {GN} -55 4 0 0 0.18 0.18 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GP dir=in sim_pinnumber=4}
L 4 -80 30 -60 30 {}
T {GP} -55 24 0 0 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=VSTO dir=inout sim_pinnumber=5}
L 4 60 50 80 50 {}
T {VSTO} 55 44 0 1 0.18 0.18 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout sim_pinnumber=6}
L 4 60 70 80 70 {}
T {VSS} 55 64 0 1 0.18 0.18 {}
