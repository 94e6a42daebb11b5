v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 10 80 10 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=CK dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=EN dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=CH dir=in}
B 5 77.5 7.5 82.5 12.5 {name=Q dir=out}
T {VDD} -55 -56 0 0 0.2 0.2 {}
T {VSS} -55 -36 0 0 0.2 0.2 {}
T {CLK} -55 -16 0 0 0.2 0.2 {}
T {CK} -55 4 0 0 0.2 0.2 {}
T {EN} -55 24 0 0 0.2 0.2 {}
T {CH} -55 44 0 0 0.2 0.2 {}
T {Q} 55 4 0 1 0.2 0.2 {}
T {duty} -20 -65 0 0 0.25 0.25 {}
T {@name} -30 55 0 0 0.2 0.2 {}
