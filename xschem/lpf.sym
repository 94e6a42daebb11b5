v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VCTRL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VCTRL} -55 -27 0 0 0.2 0.2 {}
T {VSS} -55 13 0 0 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.3 0.3 {}
T {@name} -20 -35 0 0 0.2 0.2 {}
