v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 10 80 10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=IN dir=in}
B 5 77.5 7.5 82.5 12.5 {name=OUT dir=out}
T {VDD} -55 -36 0 0 0.2 0.2 {}
T {VSS} -55 -16 0 0 0.2 0.2 {}
T {IN} -55 4 0 0 0.2 0.2 {}
T {OUT} 55 4 0 1 0.2 0.2 {}
T {outbuf} -30 -45 0 0 0.25 0.25 {}
T {@name} -30 30 0 0 0.2 0.2 {}
