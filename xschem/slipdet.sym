v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 10 80 10 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=FULL dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=HALF dir=in}
B 5 77.5 7.5 82.5 12.5 {name=SLIP dir=out}
T {VDD} -55 -46 0 0 0.2 0.2 {}
T {VSS} -55 -26 0 0 0.2 0.2 {}
T {FULL} -55 4 0 0 0.2 0.2 {}
T {HALF} -55 24 0 0 0.2 0.2 {}
T {SLIP} 55 4 0 1 0.2 0.2 {}
T {slipdet} -30 -55 0 0 0.25 0.25 {}
T {@name} -30 40 0 0 0.2 0.2 {}
