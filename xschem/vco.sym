v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VDD dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VSS dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VCTRL dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=BT0 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BT1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BT2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BT3 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BT4 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BT5 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=BT6 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=BT7 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BT8 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=BT9 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=BT10 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=BT11 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=BT12 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=BT13 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=BT14 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=P0 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=P1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=P2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=FULL dir=out}
T {VDD} -75 -186 0 0 0.15 0.15 {}
T {VSS} -75 -166 0 0 0.15 0.15 {}
T {VCTRL} -75 -146 0 0 0.15 0.15 {}
T {BT0} -75 -126 0 0 0.15 0.15 {}
T {BT1} -75 -106 0 0 0.15 0.15 {}
T {BT2} -75 -86 0 0 0.15 0.15 {}
T {BT3} -75 -66 0 0 0.15 0.15 {}
T {BT4} -75 -46 0 0 0.15 0.15 {}
T {BT5} -75 -26 0 0 0.15 0.15 {}
T {BT6} -75 -6 0 0 0.15 0.15 {}
T {BT7} -75 14 0 0 0.15 0.15 {}
T {BT8} -75 34 0 0 0.15 0.15 {}
T {BT9} -75 54 0 0 0.15 0.15 {}
T {BT10} -75 74 0 0 0.15 0.15 {}
T {BT11} -75 94 0 0 0.15 0.15 {}
T {BT12} -75 114 0 0 0.15 0.15 {}
T {BT13} -75 134 0 0 0.15 0.15 {}
T {BT14} -75 154 0 0 0.15 0.15 {}
T {P0} 75 -66 0 1 0.15 0.15 {}
T {P1} 75 -46 0 1 0.15 0.15 {}
T {P2} 75 -26 0 1 0.15 0.15 {}
T {FULL} 75 14 0 1 0.15 0.15 {}
T {vco} -20 -196 0 0 0.25 0.25 {}
T {@name} -20 176 0 0 0.2 0.2 {}
