v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=CKIN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=MODIN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=P dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CKOUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=MODOUT dir=out}
T {VDD} -55 -66 0 0 0.2 0.2 {}
T {VSS} -55 -46 0 0 0.2 0.2 {}
T {CKIN} -55 -6 0 0 0.2 0.2 {}
T {MODIN} -55 14 0 0 0.2 0.2 {}
T {P} -55 34 0 0 0.2 0.2 {}
T {CKOUT} 55 -6 0 1 0.2 0.2 {}
T {MODOUT} 55 14 0 1 0.2 0.2 {}
T {div23} -25 -75 0 0 0.25 0.25 {}
T {@name} -25 55 0 0 0.2 0.2 {}
