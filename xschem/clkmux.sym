v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 0 100 0 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDD dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=REF dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=FULL dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=HALF dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SELREF dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=SELFULL dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SELHALF dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=CLRREF dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=RSTB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} -75 -116 0 0 0.2 0.2 {}
T {VSS} -75 -96 0 0 0.2 0.2 {}
T {REF} -75 -76 0 0 0.2 0.2 {}
T {FULL} -75 -56 0 0 0.2 0.2 {}
T {HALF} -75 -36 0 0 0.2 0.2 {}
T {SELREF} -75 -16 0 0 0.2 0.2 {}
T {SELFULL} -75 4 0 0 0.2 0.2 {}
T {SELHALF} -75 24 0 0 0.2 0.2 {}
T {CLRREF} -75 44 0 0 0.2 0.2 {}
T {RSTB} -75 64 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {clkmux} -20 -125 0 0 0.25 0.25 {}
T {@name} -20 110 0 0 0.2 0.2 {}
