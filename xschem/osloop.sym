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
L 4 -100 130 100 130 {}
L 4 -100 -10 -100 130 {}
L 4 100 -10 100 130 {}
B 5 -122.5 7.5 -117.5 12.5 {name=outp dir=in}
L 7 -120 10 -100 10 {}
T {outp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=outn dir=in}
L 7 -120 30 -100 30 {}
T {outn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=nb dir=in}
L 7 -120 50 -100 50 {}
T {nb} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=pb dir=in}
L 7 -120 70 -100 70 {}
T {pb} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=enb dir=in}
L 7 -120 90 -100 90 {}
T {enb} -95 84 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=v2p dir=inout}
L 7 100 10 120 10 {}
T {v2p} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=v2n dir=inout}
L 7 100 30 120 30 {}
T {v2n} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=it dir=inout}
L 7 100 50 120 50 {}
T {it} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=eat dir=inout}
L 7 100 70 120 70 {}
T {eat} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
L 7 100 90 120 90 {}
T {VDD} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
L 7 100 110 120 110 {}
T {VSS} 95 104 0 1 0.2 0.2 {}
T {@symname} -95 135 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
