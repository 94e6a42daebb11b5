v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=REF dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=FB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=UP dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=UPB dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=DN dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DNB dir=out}
T {VDD} -55 -86 0 0 0.2 0.2 {}
T {VSS} -55 -66 0 0 0.2 0.2 {}
T {REF} -55 -26 0 0 0.2 0.2 {}
T {FB} -55 -6 0 0 0.2 0.2 {}
T {RST} -55 14 0 0 0.2 0.2 {}
T {UP} 55 -66 0 1 0.2 0.2 {}
T {UPB} 55 -46 0 1 0.2 0.2 {}
T {DN} 55 -6 0 1 0.2 0.2 {}
T {DNB} 55 14 0 1 0.2 0.2 {}
T {pfd} -20 -95 0 0 0.25 0.25 {}
T {@name} -20 75 0 0 0.2 0.2 {}
