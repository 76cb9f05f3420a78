v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PA dir=inout}
L 7 -100 0 -80 0 {}
T {PA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PB dir=inout}
L 7 -100 20 -80 20 {}
T {PB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RUN_H dir=in}
L 7 -100 40 -80 40 {}
T {RUN_H} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PEAK_H dir=out}
L 7 -100 60 -80 60 {}
T {PEAK_H} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=FALL_H dir=out}
L 7 -100 80 -80 80 {}
T {FALL_H} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBN dir=in}
L 7 -100 100 -80 100 {}
T {VBN} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VBP dir=in}
L 7 -100 120 -80 120 {}
T {VBP} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VCTL dir=inout}
L 7 -100 140 -80 140 {}
T {VCTL} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VSS dir=inout}
L 7 -100 160 -80 160 {}
T {VSS} -75 154 0 0 0.2 0.2 {}
T {@symname} -60 185 0 0 0.25 0.25 {}
T {@name} 0 -35 0 0 0.25 0.25 {}
