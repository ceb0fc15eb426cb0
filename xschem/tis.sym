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
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
B 5 -122.5 7.5 -117.5 12.5 {name=v2p dir=in}
L 7 -120 10 -100 10 {}
T {v2p} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=v2n dir=in}
L 7 -120 30 -100 30 {}
T {v2n} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outp dir=out}
L 7 100 10 120 10 {}
T {outp} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
L 7 100 30 120 30 {}
T {outn} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=es dir=inout}
L 7 100 50 120 50 {}
T {es} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=efp dir=inout}
L 7 100 70 120 70 {}
T {efp} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=efn dir=inout}
L 7 100 90 120 90 {}
T {efn} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VDD dir=inout}
L 7 100 110 120 110 {}
T {VDD} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=VSS dir=inout}
L 7 100 130 120 130 {}
T {VSS} 95 124 0 1 0.2 0.2 {}
T {@symname} -95 155 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
