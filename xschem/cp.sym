v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -300 100 -300 {}
L 4 100 -300 100 300 {}
L 4 100 300 -100 300 {}
L 4 -100 300 -100 -300 {}
L 4 -120 -260 -100 -260 {}
L 4 -120 -220 -100 -220 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -120 180 -100 180 {}
L 4 -120 220 -100 220 {}
L 4 100 -20 120 -20 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=VDD dir=inout}
B 5 -122.5 -222.5 -117.5 -217.5 {name=VSS dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=UP dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=UPB dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=DN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=DNB dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=FREEZE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=PRESET dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=ICP0 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=ICP1 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=ICP2 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=IBIAS dir=inout}
B 5 -122.5 217.5 -117.5 222.5 {name=VREF dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VCTRL dir=inout}
T {VDD} -95 -267 0 0 0.2 0.2 {}
T {VSS} -95 -227 0 0 0.2 0.2 {}
T {UP} -95 -187 0 0 0.2 0.2 {}
T {UPB} -95 -147 0 0 0.2 0.2 {}
T {DN} -95 -107 0 0 0.2 0.2 {}
T {DNB} -95 -67 0 0 0.2 0.2 {}
T {FREEZE} -95 -27 0 0 0.2 0.2 {}
T {PRESET} -95 13 0 0 0.2 0.2 {}
T {ICP0} -95 53 0 0 0.2 0.2 {}
T {ICP1} -95 93 0 0 0.2 0.2 {}
T {ICP2} -95 133 0 0 0.2 0.2 {}
T {IBIAS} -95 173 0 0 0.2 0.2 {}
T {VREF} -95 213 0 0 0.2 0.2 {}
T {VCTRL} 95 -27 0 1 0.2 0.2 {}
T {@symname} -20 250 0 0 0.3 0.3 {}
T {@name} -20 -330 0 0 0.2 0.2 {}
