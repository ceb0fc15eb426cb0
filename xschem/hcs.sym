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
L 4 -100 90 100 90 {}
L 4 -100 -10 -100 90 {}
L 4 100 -10 100 90 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
L 7 -120 10 -100 10 {}
T {inp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
L 7 -120 30 -100 30 {}
T {inn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=v1 dir=in}
L 7 -120 50 -100 50 {}
T {v1} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=v2 dir=in}
L 7 -120 70 -100 70 {}
T {v2} -95 64 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=outp dir=out}
L 7 100 10 120 10 {}
T {outp} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
L 7 100 30 120 30 {}
T {outn} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=x dir=out}
L 7 100 50 120 50 {}
T {x} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
L 7 100 70 120 70 {}
T {VSS} 95 64 0 1 0.2 0.2 {}
T {@symname} -95 95 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
