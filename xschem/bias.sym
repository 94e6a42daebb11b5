v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=IBIAS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VREF dir=out}
T {VDD} -75 -67 0 0 0.2 0.2 {}
T {VSS} -75 -27 0 0 0.2 0.2 {}
T {EN} -75 13 0 0 0.2 0.2 {}
T {IBIAS} 75 -27 0 1 0.2 0.2 {}
T {VREF} 75 13 0 1 0.2 0.2 {}
T {@symname} -25 45 0 0 0.3 0.3 {}
T {@name} -25 -110 0 0 0.2 0.2 {}
