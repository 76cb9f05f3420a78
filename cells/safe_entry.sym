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
L 4 -60 290 60 290 {}
L 4 -60 -10 -60 290 {}
L 4 60 -10 60 290 {}
T {@symname} 0 295 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 7.5 -77.5 12.5 {name=SAFE_H dir=in sim_pinnumber=1}
L 4 -80 10 -60 10 {}
T {SAFE_H} -55 4 0 0 0.18 0.18 {}
B 5 -82.5 27.5 -77.5 32.5 {name=SAX_H dir=in sim_pinnumber=2}
L 4 -80 30 -60 30 {}
T {SAX_H} -55 24 0 0 0.18 0.18 {}
B 5 -82.5 47.5 -77.5 52.5 {name=SBX_H dir=in sim_pinnumber=3}
L 4 -80 50 -60 50 {}
T {SBX_H} -55 44 0 0 0.18 0.18 {}
B 5 -82.5 67.5 -77.5 72.5 {name=SAY_H dir=in sim_pinnumber=4}
L 4 -80 70 -60 70 {}
T {SAY_H} -55 64 0 0 0.18 0.18 {}
B 5 -82.5 87.5 -77.5 92.5 {name=SBY_H dir=in sim_pinnumber=5}
L 4 -80 90 -60 90 {}
T {SBY_H} -55 84 0 0 0.18 0.18 {}
B 5 -82.5 107.5 -77.5 112.5 {name=NX_H dir=in sim_pinnumber=6}
L 4 -80 110 -60 110 {}
T {NX_H} -55 104 0 0 0.18 0.18 {}
B 5 -82.5 127.5 -77.5 132.5 {name=PA dir=in sim_pinnumber=7}
L 4 -80 130 -60 130 {}
T {PA} -55 124 0 0 0.18 0.18 {}
B 5 -82.5 147.5 -77.5 152.5 {name=PB dir=in sim_pinnumber=8}
L 4 -80 150 -60 150 {}
T {PB} -55 144 0 0 0.18 0.18 {}
B 5 -82.5 167.5 -77.5 172.5 {name=SAX_G dir=in sim_pinnumber=9}
L 4 -80 170 -60 170 {}
T {SAX_G} -55 164 0 0 0.18 0.18 {}
B 5 -82.5 187.5 -77.5 192.5 {name=SBX_G dir=in sim_pinnumber=10}
L 4 -80 190 -60 190 {}
T {SBX_G} -55 184 0 0 0.18 0.18 {}
B 5 -82.5 207.5 -77.5 212.5 {name=SAY_G dir=in sim_pinnumber=11}
L 4 -80 210 -60 210 {}
T {SAY_G} -55 204 0 0 0.18 0.18 {}
B 5 -82.5 227.5 -77.5 232.5 {name=SBY_G dir=in sim_pinnumber=12}
L 4 -80 230 -60 230 {}
T {SBY_G} -55 224 0 0 0.18 0.18 {}
B 5 -82.5 247.5 -77.5 252.5 {name=NX_G dir=in sim_pinnumber=13}
L 4 -80 250 -60 250 {}
T {NX_G} -55 244 0 0 0.18 0.18 {}
B 5 -82.5 267.5 -77.5 272.5 {name=NY_G dir=in sim_pinnumber=14}
L 4 -80 270 -60 270 {}
T {NY_G} -55 264 0 0 0.18 0.18 {}
B 5 77.5 7.5 82.5 12.5 {name=SAX_S dir=out sim_pinnumber=15}
L 4 60 10 80 10 {}
T {SAX_S} 55 4 0 1 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=SBX_S dir=out sim_pinnumber=16}
L 4 60 30 80 30 {}
T {SBX_S} 55 24 0 1 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=SAY_S dir=out sim_pinnumber=17}
L 4 60 50 80 50 {}
T {SAY_S} 55 44 0 1 0.18 0.18 {}
B 5 77.5 67.5 82.5 72.5 {name=SBY_S dir=out sim_pinnumber=18}
L 4 60 70 80 70 {}
T {SBY_S} 55 64 0 1 0.18 0.18 {}
B 5 77.5 87.5 82.5 92.5 {name=NX_S dir=out sim_pinnumber=19}
L 4 60 90 80 90 {}
T {NX_S} 55 84 0 1 0.18 0.18 {}
B 5 77.5 107.5 82.5 112.5 {name=DONE_H dir=out sim_pinnumber=20}
L 4 60 110 80 110 {}
T {DONE_H} 55 104 0 1 0.18 0.18 {}
B 5 77.5 127.5 82.5 132.5 {name=TAKEN_H dir=out sim_pinnumber=21}
L 4 60 130 80 130 {}
T {TAKEN_H} 55 124 0 1 0.18 0.18 {}
B 5 77.5 147.5 82.5 152.5 {name=VCTL dir=inout sim_pinnumber=22}
L 4 60 150 80 150 {}
T {VCTL} 55 144 0 1 0.18 0.18 {}
B 5 77.5 167.5 82.5 172.5 {name=VSS dir=inout sim_pinnumber=23}
L 4 60 170 80 170 {}
T {VSS} 55 164 0 1 0.18 0.18 {}
