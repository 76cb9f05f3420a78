v {xschem version=3.4.4 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=LY dir=inout}
L 7 100 0 80 0 {}
T {LY} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSTO dir=inout}
L 7 100 20 80 20 {}
T {VSTO} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN_H dir=in}
L 7 -100 0 -80 0 {}
T {EN_H} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=AZ_H dir=in}
L 7 -100 20 -80 20 {}
T {AZ_H} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PBAT_G dir=in}
L 7 -100 40 -80 40 {}
T {PBAT_G} -75 34 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=TRIP_H dir=out}
L 7 100 40 80 40 {}
T {TRIP_H} 75 34 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
L 7 -100 60 -80 60 {}
T {VBN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBP dir=in}
L 7 -100 80 -80 80 {}
T {VBP} -75 74 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VCTL dir=inout}
L 7 100 60 80 60 {}
T {VCTL} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 7 100 80 80 80 {}
T {VSS} 75 74 0 1 0.15 0.15 {}
