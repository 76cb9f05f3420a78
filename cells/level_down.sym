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
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN_H dir=in}
L 7 -100 0 -80 0 {}
T {IN_H} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 100 0 80 0 {}
T {OUT} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 7 100 20 80 20 {}
T {VDD} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 7 100 40 80 40 {}
T {VSS} 75 34 0 1 0.15 0.15 {}
