v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: divide-by-2/3 cell of a modular chain (Vaucher), three TSPC flip-flops on CKIN's rising edge.
State Q1 (CKOUT), Q2 (Q1 one cycle late), M (MODOUT). Each flip-flop is the nine-device TSPC form
(clocked-p input stage, n-precharged stage, n output stage) and gives the complement of what it samples:
  F1: Q1' = NOT(Q1 OR (Q2 AND MODIN AND P))  -> Q1B; CKOUT = NOT Q1B
  F2: Q2' = Q1                                -> Q2B (input CKOUT); Q2 = NOT Q2B
  FM: M'  = MODIN AND Q2                      -> MB;  MODOUT = NOT MB
Q1 toggles (divide by 2); once per MODIN window, with P = 1, the edge after Q1 falls keeps it low one
more CKIN cycle (divide by 3). MODOUT is high for one CKIN cycle after that edge, aligned to CKIN's
rising edges, so the previous cell sees a window of exactly one of its output periods. A chain of three
with the last MODIN high divides by 8 + P0 + 2 P1 + 4 P2 (spice/tspc.spice); from a uic start it keeps
that count from 3 M input cycles on (benches/unit/tspc_divide.sp). MODIN changes one CKIN cycle or more
before the edge that reads it.
Output stages: Y-gated n device at the output, clocked n device at the rail, and a Y node that falls
fast: the stage's glitch (Y still precharged at the clock edge) stays small; FB, behind the MODOUT
inverter, stays within 10 mV of its rails (fb_low_max_mv, fb_high_min_mv in tspc_divide.sp, tt).
Dynamic nodes (X, Y, QB of each flip-flop) hold for half a CKIN cycle at most.} -600 -560 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=CKIN}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=MODIN}
C {ipin.sym} -500 -80 0 0 {name=p5 lab=P}
C {opin.sym} -500 -50 0 0 {name=p6 lab=CKOUT}
C {opin.sym} -500 -20 0 0 {name=p7 lab=MODOUT}
T {F1: MPB = NAND(MODIN, P); X1 = NOT(Q1B AND (Q2B OR MPB)) while CKIN is low} -20 -120 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nm1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=lm1d lab=MPB}
C {lab_pin.sym} -20 0 0 0 {name=lm1g lab=MODIN}
C {lab_pin.sym} 20 30 0 0 {name=lm1s lab=nm1}
C {lab_pin.sym} 20 0 0 0 {name=lm1b lab=VSS}
T {1 fin: static NAND; MODIN settles a CKIN cycle before it is read} 60 -20 0 0 0.15 0.15 {}
C {nfet.sym} 0 150 0 0 {name=Nm2 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 120 0 0 {name=lm2d lab=nm1}
C {lab_pin.sym} -20 150 0 0 {name=lm2g lab=P}
C {lab_pin.sym} 20 180 0 0 {name=lm2s lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=lm2b lab=VSS}
T {1 fin: series with Nm1} 60 130 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=Nm3 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 270 0 0 {name=lm3s lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=lm3g lab=MODIN}
C {lab_pin.sym} 20 330 0 0 {name=lm3d lab=MPB}
C {lab_pin.sym} 20 300 0 0 {name=lm3b lab=VDD}
T {1 fin: as Nm1} 60 280 0 0 0.15 0.15 {}
C {pfet.sym} 0 450 0 0 {name=Nm4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 420 0 0 {name=lm4s lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=lm4g lab=P}
C {lab_pin.sym} 20 480 0 0 {name=lm4d lab=MPB}
C {lab_pin.sym} 20 450 0 0 {name=lm4b lab=VDD}
T {1 fin: as Nm1} 60 430 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Na1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=la1d lab=X1}
C {lab_pin.sym} -20 600 0 0 {name=la1g lab=Q1B}
C {lab_pin.sym} 20 630 0 0 {name=la1s lab=n1a}
C {lab_pin.sym} 20 600 0 0 {name=la1b lab=VSS}
T {1 fin: X1 falls (Q1 will rise) during CKIN low, half a cycle available} 60 580 0 0 0.15 0.15 {}
C {nfet.sym} 0 750 0 0 {name=Na2 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 720 0 0 {name=la2d lab=n1a}
C {lab_pin.sym} -20 750 0 0 {name=la2g lab=Q2B}
C {lab_pin.sym} 20 780 0 0 {name=la2s lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=la2b lab=VSS}
T {1 fin: series with Na1} 60 730 0 0 0.15 0.15 {}
C {nfet.sym} 0 900 0 0 {name=Na3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 870 0 0 {name=la3d lab=n1a}
C {lab_pin.sym} -20 900 0 0 {name=la3g lab=MPB}
C {lab_pin.sym} 20 930 0 0 {name=la3s lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=la3b lab=VSS}
T {1 fin: parallel to Na2} 60 880 0 0 0.15 0.15 {}
C {pfet.sym} 0 1050 0 0 {name=Na4 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1020 0 0 {name=la4s lab=n1b}
C {lab_pin.sym} -20 1050 0 0 {name=la4g lab=CKIN}
C {lab_pin.sym} 20 1080 0 0 {name=la4d lab=X1}
C {lab_pin.sym} 20 1050 0 0 {name=la4b lab=VDD}
T {2 fins: clocked pull-up, next to X1 (least charge sharing); X1 rises (Q1 will fall) within CKIN low} 60 1030 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=Na5 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=la5s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=la5g lab=Q1B}
C {lab_pin.sym} 20 1230 0 0 {name=la5d lab=n1b}
C {lab_pin.sym} 20 1200 0 0 {name=la5b lab=VDD}
T {2 fins: the toggle path (Q1 high); a 2-stack with Na4} 60 1180 0 0 0.15 0.15 {}
C {pfet.sym} 0 1350 0 0 {name=Na6 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1320 0 0 {name=la6s lab=n1c}
C {lab_pin.sym} -20 1350 0 0 {name=la6g lab=Q2B}
C {lab_pin.sym} 20 1380 0 0 {name=la6d lab=n1b}
C {lab_pin.sym} 20 1350 0 0 {name=la6b lab=VDD}
T {2 fins: the swallow path, a 3-stack, used only at the divide-by-3 edge} 60 1330 0 0 0.15 0.15 {}
C {pfet.sym} 0 1500 0 0 {name=Na7 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1470 0 0 {name=la7s lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=la7g lab=MPB}
C {lab_pin.sym} 20 1530 0 0 {name=la7d lab=n1c}
C {lab_pin.sym} 20 1500 0 0 {name=la7b lab=VDD}
T {2 fins: series with Na6} 60 1480 0 0 0.15 0.15 {}
C {pfet.sym} 0 1650 0 0 {name=Na8 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1620 0 0 {name=la8s lab=VDD}
C {lab_pin.sym} -20 1650 0 0 {name=la8g lab=CKIN}
C {lab_pin.sym} 20 1680 0 0 {name=la8d lab=Y1}
C {lab_pin.sym} 20 1650 0 0 {name=la8b lab=VDD}
T {1 fin: precharges Y1 during CKIN low; Y1 is a small node} 60 1630 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=Na9 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1770 0 0 {name=la9d lab=Y1}
C {lab_pin.sym} -20 1800 0 0 {name=la9g lab=X1}
C {lab_pin.sym} 20 1830 0 0 {name=la9s lab=n1d}
C {lab_pin.sym} 20 1800 0 0 {name=la9b lab=VSS}
T {2 fins: Y1 must fall before Q1B's pull-down (1 fin) moves it: sets the output glitch} 60 1780 0 0 0.15 0.15 {}
C {nfet.sym} 0 1950 0 0 {name=Na10 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1920 0 0 {name=la10d lab=n1d}
C {lab_pin.sym} -20 1950 0 0 {name=la10g lab=CKIN}
C {lab_pin.sym} 20 1980 0 0 {name=la10s lab=VSS}
C {lab_pin.sym} 20 1950 0 0 {name=la10b lab=VSS}
T {2 fins: series with Na9} 60 1930 0 0 0.15 0.15 {}
C {pfet.sym} 0 2100 0 0 {name=Na11 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 2070 0 0 {name=la11s lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=la11g lab=Y1}
C {lab_pin.sym} 20 2130 0 0 {name=la11d lab=Q1B}
C {lab_pin.sym} 20 2100 0 0 {name=la11b lab=VDD}
T {2 fins: raises Q1B into F1's input stage and the CKOUT inverter (7 fins)} 60 2080 0 0 0.15 0.15 {}
C {nfet.sym} 0 2250 0 0 {name=Na12 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 2220 0 0 {name=la12d lab=n1e}
C {lab_pin.sym} -20 2250 0 0 {name=la12g lab=CKIN}
C {lab_pin.sym} 20 2280 0 0 {name=la12s lab=VSS}
C {lab_pin.sym} 20 2250 0 0 {name=la12b lab=VSS}
T {1 fin: clocked, at the rail; weak on purpose (glitch, see Na9)} 60 2230 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=Na13 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 2370 0 0 {name=la13d lab=Q1B}
C {lab_pin.sym} -20 2400 0 0 {name=la13g lab=Y1}
C {lab_pin.sym} 20 2430 0 0 {name=la13s lab=n1e}
C {lab_pin.sym} 20 2400 0 0 {name=la13b lab=VSS}
T {1 fin: Y-gated, at the output; series with Na12} 60 2380 0 0 0.15 0.15 {}
T {F2 (samples CKOUT = Q1), Q2 inverter, CKOUT inverter} 880 -120 0 0 0.3 0.3 {}
C {nfet.sym} 900 0 0 0 {name=Nb1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=lb1d lab=CKOUT}
C {lab_pin.sym} 880 0 0 0 {name=lb1g lab=Q1B}
C {lab_pin.sym} 920 30 0 0 {name=lb1s lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=lb1b lab=VSS}
T {2 fins: CKOUT clocks the next cell (17 fins of clock gates) and feeds F2} 960 -20 0 0 0.15 0.15 {}
C {pfet.sym} 900 150 0 0 {name=Nb2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 120 0 0 {name=lb2s lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=lb2g lab=Q1B}
C {lab_pin.sym} 920 180 0 0 {name=lb2d lab=CKOUT}
C {lab_pin.sym} 920 150 0 0 {name=lb2b lab=VDD}
T {2 fins: pair of Nb1} 960 130 0 0 0.15 0.15 {}
C {pfet.sym} 900 300 0 0 {name=Nc1 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 270 0 0 {name=lc1s lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=lc1g lab=CKOUT}
C {lab_pin.sym} 920 330 0 0 {name=lc1d lab=n2a}
C {lab_pin.sym} 920 300 0 0 {name=lc1b lab=VDD}
T {1 fin: F2 input stage; Q2 is read a cycle later, not timed} 960 280 0 0 0.15 0.15 {}
C {pfet.sym} 900 450 0 0 {name=Nc2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 420 0 0 {name=lc2s lab=n2a}
C {lab_pin.sym} 880 450 0 0 {name=lc2g lab=CKIN}
C {lab_pin.sym} 920 480 0 0 {name=lc2d lab=X2}
C {lab_pin.sym} 920 450 0 0 {name=lc2b lab=VDD}
T {1 fin: clocked pull-up of F2's input stage} 960 430 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=Nc3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 570 0 0 {name=lc3d lab=X2}
C {lab_pin.sym} 880 600 0 0 {name=lc3g lab=CKOUT}
C {lab_pin.sym} 920 630 0 0 {name=lc3s lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=lc3b lab=VSS}
T {1 fin: pull-down of F2's input stage} 960 580 0 0 0.15 0.15 {}
C {pfet.sym} 900 750 0 0 {name=Nc4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 720 0 0 {name=lc4s lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=lc4g lab=CKIN}
C {lab_pin.sym} 920 780 0 0 {name=lc4d lab=Y2}
C {lab_pin.sym} 920 750 0 0 {name=lc4b lab=VDD}
T {1 fin: precharges Y2} 960 730 0 0 0.15 0.15 {}
C {nfet.sym} 900 900 0 0 {name=Nc5 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 870 0 0 {name=lc5d lab=Y2}
C {lab_pin.sym} 880 900 0 0 {name=lc5g lab=X2}
C {lab_pin.sym} 920 930 0 0 {name=lc5s lab=n2d}
C {lab_pin.sym} 920 900 0 0 {name=lc5b lab=VSS}
T {2 fins: as Na9, fast Y2 fall keeps Q2B's glitch small} 960 880 0 0 0.15 0.15 {}
C {nfet.sym} 900 1050 0 0 {name=Nc6 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1020 0 0 {name=lc6d lab=n2d}
C {lab_pin.sym} 880 1050 0 0 {name=lc6g lab=CKIN}
C {lab_pin.sym} 920 1080 0 0 {name=lc6s lab=VSS}
C {lab_pin.sym} 920 1050 0 0 {name=lc6b lab=VSS}
T {2 fins: series with Nc5} 960 1030 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=Nc7 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1170 0 0 {name=lc7s lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=lc7g lab=Y2}
C {lab_pin.sym} 920 1230 0 0 {name=lc7d lab=Q2B}
C {lab_pin.sym} 920 1200 0 0 {name=lc7b lab=VDD}
T {1 fin: Q2B drives 5 fins; read a cycle later} 960 1180 0 0 0.15 0.15 {}
C {nfet.sym} 900 1350 0 0 {name=Nc8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1320 0 0 {name=lc8d lab=n2e}
C {lab_pin.sym} 880 1350 0 0 {name=lc8g lab=CKIN}
C {lab_pin.sym} 920 1380 0 0 {name=lc8s lab=VSS}
C {lab_pin.sym} 920 1350 0 0 {name=lc8b lab=VSS}
T {1 fin: clocked, at the rail (as Na12)} 960 1330 0 0 0.15 0.15 {}
C {nfet.sym} 900 1500 0 0 {name=Nc9 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1470 0 0 {name=lc9d lab=Q2B}
C {lab_pin.sym} 880 1500 0 0 {name=lc9g lab=Y2}
C {lab_pin.sym} 920 1530 0 0 {name=lc9s lab=n2e}
C {lab_pin.sym} 920 1500 0 0 {name=lc9b lab=VSS}
T {1 fin: Y-gated, at the output (as Na13)} 960 1480 0 0 0.15 0.15 {}
C {nfet.sym} 900 1650 0 0 {name=Nd1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1620 0 0 {name=ld1d lab=Q2}
C {lab_pin.sym} 880 1650 0 0 {name=ld1g lab=Q2B}
C {lab_pin.sym} 920 1680 0 0 {name=ld1s lab=VSS}
C {lab_pin.sym} 920 1650 0 0 {name=ld1b lab=VSS}
T {1 fin: Q2 for FM's NAND (2 fins of gates); restores Q2B's level} 960 1630 0 0 0.15 0.15 {}
C {pfet.sym} 900 1800 0 0 {name=Nd2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1770 0 0 {name=ld2s lab=VDD}
C {lab_pin.sym} 880 1800 0 0 {name=ld2g lab=Q2B}
C {lab_pin.sym} 920 1830 0 0 {name=ld2d lab=Q2}
C {lab_pin.sym} 920 1800 0 0 {name=ld2b lab=VDD}
T {1 fin: pair of Nd1} 960 1780 0 0 0.15 0.15 {}
T {FM: XM = NAND(MODIN, Q2) while CKIN is low; MODOUT = NOT MB} 1780 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1800 0 0 0 {name=Ne1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=le1d lab=XM}
C {lab_pin.sym} 1780 0 0 0 {name=le1g lab=MODIN}
C {lab_pin.sym} 1820 30 0 0 {name=le1s lab=n3a}
C {lab_pin.sym} 1820 0 0 0 {name=le1b lab=VSS}
T {1 fin: MODIN and Q2 settle a cycle ahead; XM has half a cycle} 1860 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1800 150 0 0 {name=Ne2 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 120 0 0 {name=le2d lab=n3a}
C {lab_pin.sym} 1780 150 0 0 {name=le2g lab=Q2}
C {lab_pin.sym} 1820 180 0 0 {name=le2s lab=VSS}
C {lab_pin.sym} 1820 150 0 0 {name=le2b lab=VSS}
T {1 fin: series with Ne1} 1860 130 0 0 0.15 0.15 {}
C {pfet.sym} 1800 300 0 0 {name=Ne3 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=le3s lab=n3b}
C {lab_pin.sym} 1780 300 0 0 {name=le3g lab=CKIN}
C {lab_pin.sym} 1820 330 0 0 {name=le3d lab=XM}
C {lab_pin.sym} 1820 300 0 0 {name=le3b lab=VDD}
T {2 fins: clocked pull-up next to XM, in series with a 1-fin pair} 1860 280 0 0 0.15 0.15 {}
C {pfet.sym} 1800 450 0 0 {name=Ne4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 420 0 0 {name=le4s lab=VDD}
C {lab_pin.sym} 1780 450 0 0 {name=le4g lab=MODIN}
C {lab_pin.sym} 1820 480 0 0 {name=le4d lab=n3b}
C {lab_pin.sym} 1820 450 0 0 {name=le4b lab=VDD}
T {1 fin: NAND pull-up, parallel to Ne5} 1860 430 0 0 0.15 0.15 {}
C {pfet.sym} 1800 600 0 0 {name=Ne5 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=le5s lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=le5g lab=Q2}
C {lab_pin.sym} 1820 630 0 0 {name=le5d lab=n3b}
C {lab_pin.sym} 1820 600 0 0 {name=le5b lab=VDD}
T {1 fin: as Ne4} 1860 580 0 0 0.15 0.15 {}
C {pfet.sym} 1800 750 0 0 {name=Ne6 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 720 0 0 {name=le6s lab=VDD}
C {lab_pin.sym} 1780 750 0 0 {name=le6g lab=CKIN}
C {lab_pin.sym} 1820 780 0 0 {name=le6d lab=YM}
C {lab_pin.sym} 1820 750 0 0 {name=le6b lab=VDD}
T {1 fin: precharges YM} 1860 730 0 0 0.15 0.15 {}
C {nfet.sym} 1800 900 0 0 {name=Ne7 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 870 0 0 {name=le7d lab=YM}
C {lab_pin.sym} 1780 900 0 0 {name=le7g lab=XM}
C {lab_pin.sym} 1820 930 0 0 {name=le7s lab=n3d}
C {lab_pin.sym} 1820 900 0 0 {name=le7b lab=VSS}
T {2 fins: fast YM fall keeps MB's glitch (and so FB's) small; MB stays high on most edges} 1860 880 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1050 0 0 {name=Ne8 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1020 0 0 {name=le8d lab=n3d}
C {lab_pin.sym} 1780 1050 0 0 {name=le8g lab=CKIN}
C {lab_pin.sym} 1820 1080 0 0 {name=le8s lab=VSS}
C {lab_pin.sym} 1820 1050 0 0 {name=le8b lab=VSS}
T {2 fins: series with Ne7} 1860 1030 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=Ne9 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=le9s lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=le9g lab=YM}
C {lab_pin.sym} 1820 1230 0 0 {name=le9d lab=MB}
C {lab_pin.sym} 1820 1200 0 0 {name=le9b lab=VDD}
T {2 fins: MB falls to 0 within the edge: MODOUT (FB in the first cell) rises one flip-flop after CKIN} 1860 1180 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1350 0 0 {name=Ne10 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 1320 0 0 {name=le10d lab=n3e}
C {lab_pin.sym} 1780 1350 0 0 {name=le10g lab=CKIN}
C {lab_pin.sym} 1820 1380 0 0 {name=le10s lab=VSS}
C {lab_pin.sym} 1820 1350 0 0 {name=le10b lab=VSS}
T {1 fin: clocked, at the rail (as Na12)} 1860 1330 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1500 0 0 {name=Ne11 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 1470 0 0 {name=le11d lab=MB}
C {lab_pin.sym} 1780 1500 0 0 {name=le11g lab=YM}
C {lab_pin.sym} 1820 1530 0 0 {name=le11s lab=n3e}
C {lab_pin.sym} 1820 1500 0 0 {name=le11b lab=VSS}
T {1 fin: Y-gated, at the output (as Na13)} 1860 1480 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1650 0 0 {name=Nf1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1620 0 0 {name=lf1d lab=MODOUT}
C {lab_pin.sym} 1780 1650 0 0 {name=lf1g lab=MB}
C {lab_pin.sym} 1820 1680 0 0 {name=lf1s lab=VSS}
C {lab_pin.sym} 1820 1650 0 0 {name=lf1b lab=VSS}
T {2 fins: MODOUT drives the previous cell's NAND, or FB's wire (2 fF) and the pfd} 1860 1630 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1800 0 0 {name=Nf2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1770 0 0 {name=lf2s lab=VDD}
C {lab_pin.sym} 1780 1800 0 0 {name=lf2g lab=MB}
C {lab_pin.sym} 1820 1830 0 0 {name=lf2d lab=MODOUT}
C {lab_pin.sym} 1820 1800 0 0 {name=lf2b lab=VDD}
T {2 fins: pair of Nf1} 1860 1780 0 0 0.15 0.15 {}
T {Wire loads: cw_local on every net inside the block} 2680 -120 0 0 0.3 0.3 {}
C {wcap.sym} 2700 0 0 0 {name=CW1}
C {lab_pin.sym} 2700 0 0 0 {name=lw1 lab=MPB}
C {wcap.sym} 2700 60 0 0 {name=CW2}
C {lab_pin.sym} 2700 60 0 0 {name=lw2 lab=nm1}
C {wcap.sym} 2700 120 0 0 {name=CW3}
C {lab_pin.sym} 2700 120 0 0 {name=lw3 lab=X1}
C {wcap.sym} 2700 180 0 0 {name=CW4}
C {lab_pin.sym} 2700 180 0 0 {name=lw4 lab=n1a}
C {wcap.sym} 2700 240 0 0 {name=CW5}
C {lab_pin.sym} 2700 240 0 0 {name=lw5 lab=n1b}
C {wcap.sym} 2700 300 0 0 {name=CW6}
C {lab_pin.sym} 2700 300 0 0 {name=lw6 lab=n1c}
C {wcap.sym} 2700 360 0 0 {name=CW7}
C {lab_pin.sym} 2700 360 0 0 {name=lw7 lab=Y1}
C {wcap.sym} 2700 420 0 0 {name=CW8}
C {lab_pin.sym} 2700 420 0 0 {name=lw8 lab=n1d}
C {wcap.sym} 2700 480 0 0 {name=CW9}
C {lab_pin.sym} 2700 480 0 0 {name=lw9 lab=Q1B}
C {wcap.sym} 2700 540 0 0 {name=CW10}
C {lab_pin.sym} 2700 540 0 0 {name=lw10 lab=n1e}
C {wcap.sym} 2700 600 0 0 {name=CW11}
C {lab_pin.sym} 2700 600 0 0 {name=lw11 lab=n2a}
C {wcap.sym} 2700 660 0 0 {name=CW12}
C {lab_pin.sym} 2700 660 0 0 {name=lw12 lab=X2}
C {wcap.sym} 2700 720 0 0 {name=CW13}
C {lab_pin.sym} 2700 720 0 0 {name=lw13 lab=Y2}
C {wcap.sym} 2700 780 0 0 {name=CW14}
C {lab_pin.sym} 2700 780 0 0 {name=lw14 lab=n2d}
C {wcap.sym} 2700 840 0 0 {name=CW15}
C {lab_pin.sym} 2700 840 0 0 {name=lw15 lab=Q2B}
C {wcap.sym} 2700 900 0 0 {name=CW16}
C {lab_pin.sym} 2700 900 0 0 {name=lw16 lab=n2e}
C {wcap.sym} 2700 960 0 0 {name=CW17}
C {lab_pin.sym} 2700 960 0 0 {name=lw17 lab=Q2}
C {wcap.sym} 2700 1020 0 0 {name=CW18}
C {lab_pin.sym} 2700 1020 0 0 {name=lw18 lab=XM}
C {wcap.sym} 2700 1080 0 0 {name=CW19}
C {lab_pin.sym} 2700 1080 0 0 {name=lw19 lab=n3a}
C {wcap.sym} 2700 1140 0 0 {name=CW20}
C {lab_pin.sym} 2700 1140 0 0 {name=lw20 lab=n3b}
C {wcap.sym} 2700 1200 0 0 {name=CW21}
C {lab_pin.sym} 2700 1200 0 0 {name=lw21 lab=YM}
C {wcap.sym} 2700 1260 0 0 {name=CW22}
C {lab_pin.sym} 2700 1260 0 0 {name=lw22 lab=n3d}
C {wcap.sym} 2700 1320 0 0 {name=CW23}
C {lab_pin.sym} 2700 1320 0 0 {name=lw23 lab=MB}
C {wcap.sym} 2700 1380 0 0 {name=CW24}
C {lab_pin.sym} 2700 1380 0 0 {name=lw24 lab=n3e}
