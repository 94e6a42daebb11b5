v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: the loop filter, second order and passive. R1 in series with C1 from VCTRL to VSS, C2 across.} -240 -300 0 0 0.25 0.25 {}
T {Ideal elements, nominal times rscale and cscale (the plan's first cut: zero at fc/4, C1/C2 = 20).} -240 -275 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {res.sym} 0 -100 0 0 {name=R1 value=\{10k*rscale\} m=1}
T {10 k: sets the zero with C1 and, with Icp, the crossover Icp*R1*Kvco/N} 30 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=VC1}
C {capa.sym} 0 0 0 0 {name=C1 value=\{10p*cscale\} m=1}
T {10 p: zero 1/(2 pi R1 C1) = 1.6 MHz, a quarter of fc} 30 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=VC1}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=VSS}
C {capa.sym} 200 0 0 0 {name=C2 value=\{0.5p*cscale\} m=1}
T {0.5 p: C1/20, the ripple pole above fc} 230 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
C {wcap.sym} 100 -70 0 0 {name=CW1}
C {lab_pin.sym} 100 -70 0 0 {name=l7 lab=VC1}
