v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist VSS \{cw_local*wire*cscale\}"
template="name=CW1"}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -6 10 6 10 {}
L 4 -6 13 6 13 {}
B 5 -1.25 -1.25 1.25 1.25 {name=p dir=inout}
T {w} 4 2 0 0 0.12 0.12 {}
