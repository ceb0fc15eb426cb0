v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 290 100 290 {}
L 4 -100 -10 -100 290 {}
L 4 100 -10 100 290 {}
B 5 -122.5 7.5 -117.5 12.5 {name=en dir=in}
L 7 -120 10 -100 10 {}
T {en} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=ps1 dir=in}
L 7 -120 30 -100 30 {}
T {ps1} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=et dir=inout}
L 7 100 10 120 10 {}
T {et} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=es dir=inout}
L 7 100 30 120 30 {}
T {es} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=efp dir=inout}
L 7 100 50 120 50 {}
T {efp} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=efn dir=inout}
L 7 100 70 120 70 {}
T {efn} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=v2p dir=inout}
L 7 100 90 120 90 {}
T {v2p} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=v2n dir=inout}
L 7 100 110 120 110 {}
T {v2n} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=it dir=inout}
L 7 100 130 120 130 {}
T {it} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=eat dir=inout}
L 7 100 150 120 150 {}
T {eat} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=x dir=inout}
L 7 100 170 120 170 {}
T {x} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=nb dir=out}
L 7 100 190 120 190 {}
T {nb} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=pb dir=out}
L 7 100 210 120 210 {}
T {pb} 95 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=enb dir=out}
L 7 100 230 120 230 {}
T {enb} 95 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=VDD dir=inout}
L 7 100 250 120 250 {}
T {VDD} 95 244 0 1 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=VSS dir=inout}
L 7 100 270 120 270 {}
T {VSS} 95 264 0 1 0.2 0.2 {}
T {@symname} -95 295 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
