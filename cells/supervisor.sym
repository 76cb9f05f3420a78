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
L 4 -60 170 60 170 {}
L 4 -60 -10 -60 170 {}
L 4 60 -10 60 170 {}
T {@symname} 0 175 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=in sim_pinnumber=1}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.18 0.18 {}
B 5 -82.5 27.5 -77.5 32.5 {name=EN_H dir=in sim_pinnumber=2}
L 4 -80 30 -60 30 {}
T {EN_H} -55 24 0 0 0.18 0.18 {}
B 5 -82.5 47.5 -77.5 52.5 {name=READY_H dir=in sim_pinnumber=3}
L 4 -80 50 -60 50 {}
T {READY_H} -55 44 0 0 0.18 0.18 {}
B 5 -82.5 67.5 -77.5 72.5 {name=PBAT_G dir=in sim_pinnumber=5}
L 4 -80 70 -60 70 {}
T {PBAT_G} -55 64 0 0 0.18 0.18 {}
B 5 -82.5 87.5 -77.5 92.5 {name=PINV_G dir=in sim_pinnumber=6}
L 4 -80 90 -60 90 {}
T {PINV_G} -55 84 0 0 0.18 0.18 {}
B 5 77.5 7.5 82.5 12.5 {name=SAFE_H dir=out sim_pinnumber=7}
L 4 60 10 80 10 {}
T {SAFE_H} 55 4 0 1 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=FAULT_H dir=out sim_pinnumber=8}
L 4 60 30 80 30 {}
T {FAULT_H} 55 24 0 1 0.18 0.18 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VBN dir=in sim_pinnumber=9}
L 4 -80 110 -60 110 {}
T {VBN} -55 104 0 0 0.18 0.18 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VBP dir=in sim_pinnumber=10}
L 4 -80 130 -60 130 {}
T {VBP} -55 124 0 0 0.18 0.18 {}
B 5 -82.5 147.5 -77.5 152.5 {name=ENTRY_DONE_H dir=in sim_pinnumber=4}
L 4 -80 150 -60 150 {}
T {ENTRY_DONE_H} -55 144 0 0 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=VCTL dir=inout sim_pinnumber=11}
L 4 60 50 80 50 {}
T {VCTL} 55 44 0 1 0.18 0.18 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout sim_pinnumber=12}
L 4 60 70 80 70 {}
T {VSS} 55 64 0 1 0.18 0.18 {}
