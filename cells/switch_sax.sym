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
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
T {@symname} 0 75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 77.5 7.5 82.5 12.5 {name=PA dir=inout sim_pinnumber=1}
L 4 60 10 80 10 {}
T {PA} 55 4 0 1 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=LX dir=inout sim_pinnumber=2}
L 4 60 30 80 30 {}
T {LX} 55 24 0 1 0.18 0.18 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G dir=in sim_pinnumber=3}
L 4 -80 10 -60 10 {}
T {G} -55 4 0 0 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout sim_pinnumber=4}
L 4 60 50 80 50 {}
T {VSS} 55 44 0 1 0.18 0.18 {}
