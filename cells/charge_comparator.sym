v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSTO dir=inout}
L 7 -100 0 -80 0 {}
T {VSTO} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN_H dir=in}
L 7 -100 20 -80 20 {}
T {EN_H} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=FULL_H dir=out}
L 7 -100 40 -80 40 {}
T {FULL_H} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
L 7 -100 60 -80 60 {}
T {VBN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBP dir=in}
L 7 -100 80 -80 80 {}
T {VBP} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCTL dir=inout}
L 7 -100 100 -80 100 {}
T {VCTL} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
L 7 -100 120 -80 120 {}
T {VSS} -75 114 0 0 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} 0 -35 0 0 0.25 0.25 {}
