v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: output buffer of the core clock. Four inverters tapered about x3.5 a stage
from a 4-fin input to 80 n + 100 p fins, so the mux sees a small load and CLKOUT drives
cload (50 fF x cscale, added by the level above with cw_block) in fast, equal edges.
Non-inverting. ASAP7 rvt p devices drive about 12 % less a fin than n devices at tt
(32 and 36 uA), so the last stage has 100 p fins for 80 n (equal edges into cload), and
stage 3's p/n of 32/24 cancels the rest of the chain's rise-fall skew, keeping the duty
cycle inside its budget (+-2 %, Hurdle: architecture and budgets, "Budgets"; figures
from the unit deck clkmux_steady at tt).} -420 -380 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUT}
C {pfet.sym} -200 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=o1}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=VDD}
T {2 fins: small load on the mux (with 2 fF of wire); drives stage 2 at fanout 4} -160 -50 0 0 0.15 0.15 {}
C {nfet.sym} -200 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -180 70 0 0 {name=l5 lab=o1}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -180 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 100 0 0 {name=l8 lab=VSS}
T {2 fins: as the p device; stages 1 and 2 keep n = p, stage 3 sets the balance} -160 110 0 0 0.15 0.15 {}
C {wcap.sym} -120 50 0 0 {name=CW1}
C {lab_pin.sym} -120 50 0 0 {name=l9 lab=o1}
C {pfet.sym} 100 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=2 m=4}
C {lab_pin.sym} 120 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l11 lab=o1}
C {lab_pin.sym} 120 30 0 0 {name=l12 lab=o2}
C {lab_pin.sym} 120 0 0 0 {name=l13 lab=VDD}
T {8 fins: x4 on stage 1; drives stage 3 (56 fins) at fanout 3.5} 140 -50 0 0 0.15 0.15 {}
C {nfet.sym} 100 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=2 m=4}
C {lab_pin.sym} 120 70 0 0 {name=l14 lab=o2}
C {lab_pin.sym} 80 100 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 120 130 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l17 lab=VSS}
T {8 fins: equal to the p device} 140 110 0 0 0.15 0.15 {}
C {wcap.sym} 180 50 0 0 {name=CW2}
C {lab_pin.sym} 180 50 0 0 {name=l18 lab=o2}
C {pfet.sym} 400 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=4 m=8}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=o2}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=o3}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=VDD}
T {32 fins (p/n 1.33): cancels the chain's rise-fall skew; drives the last stage at fanout 3.2} 440 -50 0 0 0.15 0.15 {}
C {nfet.sym} 400 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=4 m=6}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=o3}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=o2}
C {lab_pin.sym} 420 130 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=VSS}
T {24 fins: x3 on stage 2} 440 110 0 0 0.15 0.15 {}
C {wcap.sym} 480 50 0 0 {name=CW3}
C {lab_pin.sym} 480 50 0 0 {name=l27 lab=o3}
C {pfet.sym} 700 0 0 0 {name=N7 model=pmos_rvt l=20n nfin=4 m=25}
C {lab_pin.sym} 720 -30 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=o3}
C {lab_pin.sym} 720 30 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 720 0 0 0 {name=l31 lab=VDD}
T {100 fins: p drives 12 % less a fin than n; rises into 52 fF (cload + wire) as fast as the n device falls} 740 -50 0 0 0.15 0.15 {}
C {nfet.sym} 700 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=4 m=20}
C {lab_pin.sym} 720 70 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 680 100 0 0 {name=l33 lab=o3}
C {lab_pin.sym} 720 130 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l35 lab=VSS}
T {80 fins: pulls 52 fF down in about 11 ps (20-80 %), far inside the 83 ps half period at 6 GHz} 740 110 0 0 0.15 0.15 {}
