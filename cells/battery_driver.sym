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
L 4 -60 140 60 140 {}
L 4 -60 -10 -60 140 {}
L 4 60 -10 60 140 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 7.5 -77.5 12.5 {name=PBAT_H dir=in sim_pinnumber=1}
L 4 -80 10 -60 10 {}
T {PBAT_H} -55 4 0 0 0.18 0.18 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TRIP_H dir=in sim_pinnumber=2}
L 4 -80 30 -60 30 {}
T {TRIP_H} -55 24 0 0 0.18 0.18 {}
B 5 -82.5 47.5 -77.5 52.5 {name=SAFE_H dir=in sim_pinnumber=3}
L 4 -80 50 -60 50 {}
T {SAFE_H} -55 44 0 0 0.18 0.18 {}
B 5 -82.5 67.5 -77.5 72.5 {name=NY_G dir=in sim_pinnumber=4}
L 4 -80 70 -60 70 {}
T {NY_G} -55 64 0 0 0.18 0.18 {}
B 5 -82.5 87.5 -77.5 92.5 {name=SAY_G dir=in sim_pinnumber=5}
L 4 -80 90 -60 90 {}
T {SAY_G} -55 84 0 0 0.18 0.18 {}
B 5 -82.5 107.5 -77.5 112.5 {name=SBY_G dir=in sim_pinnumber=6}
L 4 -80 110 -60 110 {}
T {SBY_G} -55 104 0 0 0.18 0.18 {}
B 5 -82.5 127.5 -77.5 132.5 {name=LY dir=in sim_pinnumber=7}
L 4 -80 130 -60 130 {}
T {LY} -55 124 0 0 0.18 0.18 {}
B 5 77.5 7.5 82.5 12.5 {name=G dir=out sim_pinnumber=8}
L 4 60 10 80 10 {}
T {G} 55 4 0 1 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=VCTL dir=inout sim_pinnumber=9}
L 4 60 30 80 30 {}
T {VCTL} 55 24 0 1 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout sim_pinnumber=10}
L 4 60 50 80 50 {}
T {VSS} 55 44 0 1 0.18 0.18 {}
