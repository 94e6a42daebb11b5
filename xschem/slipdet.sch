v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slipdet: slip detector of the divide-by-two (DR-9). SLIP holds while HALF = FULL/2 at any phase
between them, and toggles once each time HALF slips one FULL period against FULL/2.
R2 is a TSPC toggle flip-flop on CK = NOT FULL: a divide-by-two of FULL that cannot slip. R2F is R2
retimed on CK's falling edge (an n-type TSPC flip-flop), so R2F's rising edges come half a FULL period
away from R2's. A samples HALF on R2's rising edge, B samples HALF on R2F's rising edge: two samples of
HALF's phase against FULL/2, a quarter of a HALF period apart. In lock each is constant, except the one
whose sampling edge falls on a HALF edge (random, metastable), and the two cannot both be near a HALF
edge: their sampling instants are about half a FULL period apart and HALF's edges a whole one (HALF
duty near 50 %). In slipdet_wobble.sp (tt) B changes about wander centre 0/16 of a FULL period and A
about 10/16 (6 GHz) or 11-12/16 (12 GHz): at least 0.3 of a FULL period apart.
Each slip of HALF by one FULL period moves (A, B) once around the Gray cycle 11, 10, 00, 01 (or back).
SLIP = C-element(A, B) (a majority gate with its output fed back): it changes only when both samples
have changed, once per slip, and holds at any single-sample metastability: with B steady and SLIP equal
to B, a random A cannot move it (benches/unit/slipdet_wobble.sp). The plan's form (a flip-flop on FULL
sampling HALF, retimed on HALF) was not built: HALF retimes a sample of itself taken within the FULL
period before its own rising edge, where HALF is low, so the result stays low except in a window of
phase as wide as the flip-flops' delays, where it is random in lock.
Start: no initial state is needed (the unit decks start from uic with every node at 0 V); SLIP may
toggle once in its first cycles (none seen in slipdet_lock.sp).
50 devices; all dynamic nodes refresh every FULL or FULL/2 cycle.} -600 -600 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=FULL}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=HALF}
C {opin.sym} -500 -80 0 0 {name=p5 lab=SLIP}
T {CK = NOT FULL; R2: TSPC toggle on CK rising} -20 -120 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nk1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=lk1d lab=CK}
C {lab_pin.sym} -20 0 0 0 {name=lk1g lab=FULL}
C {lab_pin.sym} 20 30 0 0 {name=lk1s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lk1b lab=VSS}
T {2 fins: 4 fins of load on FULL; drives 12 fins of clock gates at up to 12.7 GHz} 60 -20 0 0 0.15 0.15 {}
C {pfet.sym} 0 150 0 0 {name=Nk2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 120 0 0 {name=lk2s lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=lk2g lab=FULL}
C {lab_pin.sym} 20 180 0 0 {name=lk2d lab=CK}
C {lab_pin.sym} 20 150 0 0 {name=lk2b lab=VDD}
T {2 fins: pair of Nk1} 60 130 0 0 0.15 0.15 {}
C {pfet.sym} 0 300 0 0 {name=Na1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 270 0 0 {name=la1s lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=la1g lab=R2}
C {lab_pin.sym} 20 330 0 0 {name=la1d lab=a1}
C {lab_pin.sym} 20 300 0 0 {name=la1b lab=VDD}
T {2 fins: 2-stack pull-up of XA within half a FULL cycle (39 ps at 12.7 GHz)} 60 280 0 0 0.15 0.15 {}
C {pfet.sym} 0 450 0 0 {name=Na2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 420 0 0 {name=la2s lab=a1}
C {lab_pin.sym} -20 450 0 0 {name=la2g lab=CK}
C {lab_pin.sym} 20 480 0 0 {name=la2d lab=XA}
C {lab_pin.sym} 20 450 0 0 {name=la2b lab=VDD}
T {2 fins: clocked, next to XA; series with Na1} 60 430 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Na3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=la3d lab=XA}
C {lab_pin.sym} -20 600 0 0 {name=la3g lab=R2}
C {lab_pin.sym} 20 630 0 0 {name=la3s lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=la3b lab=VSS}
T {1 fin: single n device matches the 2-fin p stack} 60 580 0 0 0.15 0.15 {}
C {pfet.sym} 0 750 0 0 {name=Na4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 720 0 0 {name=la4s lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=la4g lab=CK}
C {lab_pin.sym} 20 780 0 0 {name=la4d lab=YA}
C {lab_pin.sym} 20 750 0 0 {name=la4b lab=VDD}
T {1 fin: precharges the small node YA} 60 730 0 0 0.15 0.15 {}
C {nfet.sym} 0 900 0 0 {name=Na5 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 870 0 0 {name=la5d lab=YA}
C {lab_pin.sym} -20 900 0 0 {name=la5g lab=XA}
C {lab_pin.sym} 20 930 0 0 {name=la5s lab=a5}
C {lab_pin.sym} 20 900 0 0 {name=la5b lab=VSS}
T {2 fins: YA falls ahead of R2's 1-fin pull-down (keeps R2's glitch small)} 60 880 0 0 0.15 0.15 {}
C {nfet.sym} 0 1050 0 0 {name=Na6 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1020 0 0 {name=la6d lab=a5}
C {lab_pin.sym} -20 1050 0 0 {name=la6g lab=CK}
C {lab_pin.sym} 20 1080 0 0 {name=la6s lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=la6b lab=VSS}
T {2 fins: series with Na5} 60 1030 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=Na7 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=la7s lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=la7g lab=YA}
C {lab_pin.sym} 20 1230 0 0 {name=la7d lab=R2}
C {lab_pin.sym} 20 1200 0 0 {name=la7b lab=VDD}
T {2 fins: R2 drives its own input stage, R2F and A's clock (11 fins)} 60 1180 0 0 0.15 0.15 {}
C {nfet.sym} 0 1350 0 0 {name=Na8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1320 0 0 {name=la8d lab=R2}
C {lab_pin.sym} -20 1350 0 0 {name=la8g lab=YA}
C {lab_pin.sym} 20 1380 0 0 {name=la8s lab=a8}
C {lab_pin.sym} 20 1350 0 0 {name=la8b lab=VSS}
T {1 fin: Y-gated, at the output} 60 1330 0 0 0.15 0.15 {}
C {nfet.sym} 0 1500 0 0 {name=Na9 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1470 0 0 {name=la9d lab=a8}
C {lab_pin.sym} -20 1500 0 0 {name=la9g lab=CK}
C {lab_pin.sym} 20 1530 0 0 {name=la9s lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=la9b lab=VSS}
T {1 fin: clocked, at the rail} 60 1480 0 0 0.15 0.15 {}
T {R2F: n-type TSPC on CK falling, samples R2} 880 -120 0 0 0.3 0.3 {}
C {nfet.sym} 900 0 0 0 {name=Nb1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=lb1d lab=b1}
C {lab_pin.sym} 880 0 0 0 {name=lb1g lab=R2}
C {lab_pin.sym} 920 30 0 0 {name=lb1s lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=lb1b lab=VSS}
T {1 fin: pull-down of XB while CK is high; R2 settles half a FULL cycle ahead} 960 -20 0 0 0.15 0.15 {}
C {nfet.sym} 900 150 0 0 {name=Nb2 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 120 0 0 {name=lb2d lab=XB}
C {lab_pin.sym} 880 150 0 0 {name=lb2g lab=CK}
C {lab_pin.sym} 920 180 0 0 {name=lb2s lab=b1}
C {lab_pin.sym} 920 150 0 0 {name=lb2b lab=VSS}
T {1 fin: clocked, next to XB; series with Nb1} 960 130 0 0 0.15 0.15 {}
C {pfet.sym} 900 300 0 0 {name=Nb3 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 270 0 0 {name=lb3s lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=lb3g lab=R2}
C {lab_pin.sym} 920 330 0 0 {name=lb3d lab=XB}
C {lab_pin.sym} 920 300 0 0 {name=lb3b lab=VDD}
T {2 fins: unclocked pull-up (XB may only rise while CK is low)} 960 280 0 0 0.15 0.15 {}
C {nfet.sym} 900 450 0 0 {name=Nb4 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 420 0 0 {name=lb4d lab=YB}
C {lab_pin.sym} 880 450 0 0 {name=lb4g lab=CK}
C {lab_pin.sym} 920 480 0 0 {name=lb4s lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=lb4b lab=VSS}
T {1 fin: discharges YB while CK is high} 960 430 0 0 0.15 0.15 {}
C {pfet.sym} 900 600 0 0 {name=Nb5 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 570 0 0 {name=lb5s lab=b5}
C {lab_pin.sym} 880 600 0 0 {name=lb5g lab=XB}
C {lab_pin.sym} 920 630 0 0 {name=lb5d lab=YB}
C {lab_pin.sym} 920 600 0 0 {name=lb5b lab=VDD}
T {2 fins: YB rises fast after CK falls (p devices are the slow kind)} 960 580 0 0 0.15 0.15 {}
C {pfet.sym} 900 750 0 0 {name=Nb6 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 720 0 0 {name=lb6s lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=lb6g lab=CK}
C {lab_pin.sym} 920 780 0 0 {name=lb6d lab=b5}
C {lab_pin.sym} 920 750 0 0 {name=lb6b lab=VDD}
T {2 fins: series with Nb5} 960 730 0 0 0.15 0.15 {}
C {nfet.sym} 900 900 0 0 {name=Nb7 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 870 0 0 {name=lb7d lab=R2F}
C {lab_pin.sym} 880 900 0 0 {name=lb7g lab=YB}
C {lab_pin.sym} 920 930 0 0 {name=lb7s lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=lb7b lab=VSS}
T {1 fin: R2F's pull-down (B's clock, 5 fins)} 960 880 0 0 0.15 0.15 {}
C {pfet.sym} 900 1050 0 0 {name=Nb8 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1020 0 0 {name=lb8s lab=b8}
C {lab_pin.sym} 880 1050 0 0 {name=lb8g lab=YB}
C {lab_pin.sym} 920 1080 0 0 {name=lb8d lab=R2F}
C {lab_pin.sym} 920 1050 0 0 {name=lb8b lab=VDD}
T {2 fins: Y-gated, at the output: R2F rises, B's sampling edge} 960 1030 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=Nb9 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1170 0 0 {name=lb9s lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=lb9g lab=CK}
C {lab_pin.sym} 920 1230 0 0 {name=lb9d lab=b8}
C {lab_pin.sym} 920 1200 0 0 {name=lb9b lab=VDD}
T {2 fins: clocked, at the rail; series with Nb8} 960 1180 0 0 0.15 0.15 {}
T {A: TSPC on R2 rising, samples HALF (SA = NOT HALF)} 1780 -120 0 0 0.3 0.3 {}
C {pfet.sym} 1800 0 0 0 {name=Nc1 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=lc1s lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=lc1g lab=HALF}
C {lab_pin.sym} 1820 30 0 0 {name=lc1d lab=c1}
C {lab_pin.sym} 1820 0 0 0 {name=lc1b lab=VDD}
T {1 fin: light load on HALF; the sample needs no speed, only a clean decision} 1860 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1800 150 0 0 {name=Nc2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 120 0 0 {name=lc2s lab=c1}
C {lab_pin.sym} 1780 150 0 0 {name=lc2g lab=R2}
C {lab_pin.sym} 1820 180 0 0 {name=lc2d lab=XC}
C {lab_pin.sym} 1820 150 0 0 {name=lc2b lab=VDD}
T {1 fin: clocked, next to XC} 1860 130 0 0 0.15 0.15 {}
C {nfet.sym} 1800 300 0 0 {name=Nc3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=lc3d lab=XC}
C {lab_pin.sym} 1780 300 0 0 {name=lc3g lab=HALF}
C {lab_pin.sym} 1820 330 0 0 {name=lc3s lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=lc3b lab=VSS}
T {1 fin: as Nc1} 1860 280 0 0 0.15 0.15 {}
C {pfet.sym} 1800 450 0 0 {name=Nc4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 420 0 0 {name=lc4s lab=VDD}
C {lab_pin.sym} 1780 450 0 0 {name=lc4g lab=R2}
C {lab_pin.sym} 1820 480 0 0 {name=lc4d lab=YC}
C {lab_pin.sym} 1820 450 0 0 {name=lc4b lab=VDD}
T {1 fin: precharges YC} 1860 430 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=Nc5 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=lc5d lab=YC}
C {lab_pin.sym} 1780 600 0 0 {name=lc5g lab=XC}
C {lab_pin.sym} 1820 630 0 0 {name=lc5s lab=c5}
C {lab_pin.sym} 1820 600 0 0 {name=lc5b lab=VSS}
T {2 fins: fast YC fall keeps SA's glitch far from the C-element's threshold} 1860 580 0 0 0.15 0.15 {}
C {nfet.sym} 1800 750 0 0 {name=Nc6 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 720 0 0 {name=lc6d lab=c5}
C {lab_pin.sym} 1780 750 0 0 {name=lc6g lab=R2}
C {lab_pin.sym} 1820 780 0 0 {name=lc6s lab=VSS}
C {lab_pin.sym} 1820 750 0 0 {name=lc6b lab=VSS}
T {2 fins: series with Nc5} 1860 730 0 0 0.15 0.15 {}
C {pfet.sym} 1800 900 0 0 {name=Nc7 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 870 0 0 {name=lc7s lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=lc7g lab=YC}
C {lab_pin.sym} 1820 930 0 0 {name=lc7d lab=SA}
C {lab_pin.sym} 1820 900 0 0 {name=lc7b lab=VDD}
T {1 fin: SA drives 4 fins of the C-element} 1860 880 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1050 0 0 {name=Nc8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 1020 0 0 {name=lc8d lab=SA}
C {lab_pin.sym} 1780 1050 0 0 {name=lc8g lab=YC}
C {lab_pin.sym} 1820 1080 0 0 {name=lc8s lab=c8}
C {lab_pin.sym} 1820 1050 0 0 {name=lc8b lab=VSS}
T {1 fin: Y-gated, at the output} 1860 1030 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1200 0 0 {name=Nc9 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=lc9d lab=c8}
C {lab_pin.sym} 1780 1200 0 0 {name=lc9g lab=R2}
C {lab_pin.sym} 1820 1230 0 0 {name=lc9s lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=lc9b lab=VSS}
T {1 fin: clocked, at the rail} 1860 1180 0 0 0.15 0.15 {}
T {B: TSPC on R2F rising, samples HALF (SB = NOT HALF), the same as A} 2680 -120 0 0 0.3 0.3 {}
C {pfet.sym} 2700 0 0 0 {name=Nd1 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 -30 0 0 {name=ld1s lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=ld1g lab=HALF}
C {lab_pin.sym} 2720 30 0 0 {name=ld1d lab=d1}
C {lab_pin.sym} 2720 0 0 0 {name=ld1b lab=VDD}
T {1 fin: as Nc1} 2760 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2700 150 0 0 {name=Nd2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 120 0 0 {name=ld2s lab=d1}
C {lab_pin.sym} 2680 150 0 0 {name=ld2g lab=R2F}
C {lab_pin.sym} 2720 180 0 0 {name=ld2d lab=XD}
C {lab_pin.sym} 2720 150 0 0 {name=ld2b lab=VDD}
T {1 fin: as Nc2} 2760 130 0 0 0.15 0.15 {}
C {nfet.sym} 2700 300 0 0 {name=Nd3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 270 0 0 {name=ld3d lab=XD}
C {lab_pin.sym} 2680 300 0 0 {name=ld3g lab=HALF}
C {lab_pin.sym} 2720 330 0 0 {name=ld3s lab=VSS}
C {lab_pin.sym} 2720 300 0 0 {name=ld3b lab=VSS}
T {1 fin: as Nc3} 2760 280 0 0 0.15 0.15 {}
C {pfet.sym} 2700 450 0 0 {name=Nd4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 420 0 0 {name=ld4s lab=VDD}
C {lab_pin.sym} 2680 450 0 0 {name=ld4g lab=R2F}
C {lab_pin.sym} 2720 480 0 0 {name=ld4d lab=YD}
C {lab_pin.sym} 2720 450 0 0 {name=ld4b lab=VDD}
T {1 fin: as Nc4} 2760 430 0 0 0.15 0.15 {}
C {nfet.sym} 2700 600 0 0 {name=Nd5 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 570 0 0 {name=ld5d lab=YD}
C {lab_pin.sym} 2680 600 0 0 {name=ld5g lab=XD}
C {lab_pin.sym} 2720 630 0 0 {name=ld5s lab=d5}
C {lab_pin.sym} 2720 600 0 0 {name=ld5b lab=VSS}
T {2 fins: as Nc5} 2760 580 0 0 0.15 0.15 {}
C {nfet.sym} 2700 750 0 0 {name=Nd6 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 720 0 0 {name=ld6d lab=d5}
C {lab_pin.sym} 2680 750 0 0 {name=ld6g lab=R2F}
C {lab_pin.sym} 2720 780 0 0 {name=ld6s lab=VSS}
C {lab_pin.sym} 2720 750 0 0 {name=ld6b lab=VSS}
T {2 fins: as Nc6} 2760 730 0 0 0.15 0.15 {}
C {pfet.sym} 2700 900 0 0 {name=Nd7 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 870 0 0 {name=ld7s lab=VDD}
C {lab_pin.sym} 2680 900 0 0 {name=ld7g lab=YD}
C {lab_pin.sym} 2720 930 0 0 {name=ld7d lab=SB}
C {lab_pin.sym} 2720 900 0 0 {name=ld7b lab=VDD}
T {1 fin: as Nc7} 2760 880 0 0 0.15 0.15 {}
C {nfet.sym} 2700 1050 0 0 {name=Nd8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 1020 0 0 {name=ld8d lab=SB}
C {lab_pin.sym} 2680 1050 0 0 {name=ld8g lab=YD}
C {lab_pin.sym} 2720 1080 0 0 {name=ld8s lab=d8}
C {lab_pin.sym} 2720 1050 0 0 {name=ld8b lab=VSS}
T {1 fin: as Nc8} 2760 1030 0 0 0.15 0.15 {}
C {nfet.sym} 2700 1200 0 0 {name=Nd9 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2720 1170 0 0 {name=ld9d lab=d8}
C {lab_pin.sym} 2680 1200 0 0 {name=ld9g lab=R2F}
C {lab_pin.sym} 2720 1230 0 0 {name=ld9s lab=VSS}
C {lab_pin.sym} 2720 1200 0 0 {name=ld9b lab=VSS}
T {1 fin: as Nc9} 2760 1180 0 0 0.15 0.15 {}
T {C-element: CB = NOT MAJ(SA, SB, SLIP), SLIP = NOT CB} 3580 -120 0 0 0.3 0.3 {}
C {nfet.sym} 3600 0 0 0 {name=Ne1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 -30 0 0 {name=le1d lab=CB}
C {lab_pin.sym} 3580 0 0 0 {name=le1g lab=SA}
C {lab_pin.sym} 3620 30 0 0 {name=le1s lab=e1}
C {lab_pin.sym} 3620 0 0 0 {name=le1b lab=VSS}
T {1 fin: SA AND SB pulls CB down; static, no timing (SLIP changes at most once a slip)} 3660 -20 0 0 0.15 0.15 {}
C {nfet.sym} 3600 150 0 0 {name=Ne2 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 120 0 0 {name=le2d lab=e1}
C {lab_pin.sym} 3580 150 0 0 {name=le2g lab=SB}
C {lab_pin.sym} 3620 180 0 0 {name=le2s lab=VSS}
C {lab_pin.sym} 3620 150 0 0 {name=le2b lab=VSS}
T {1 fin: series with Ne1} 3660 130 0 0 0.15 0.15 {}
C {nfet.sym} 3600 300 0 0 {name=Ne3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 270 0 0 {name=le3d lab=CB}
C {lab_pin.sym} 3580 300 0 0 {name=le3g lab=SLIP}
C {lab_pin.sym} 3620 330 0 0 {name=le3s lab=e3}
C {lab_pin.sym} 3620 300 0 0 {name=le3b lab=VSS}
T {1 fin: holding path, SLIP AND (SA OR SB); equal to the AND path, no ratio to fight} 3660 280 0 0 0.15 0.15 {}
C {nfet.sym} 3600 450 0 0 {name=Ne4 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 420 0 0 {name=le4d lab=e3}
C {lab_pin.sym} 3580 450 0 0 {name=le4g lab=SA}
C {lab_pin.sym} 3620 480 0 0 {name=le4s lab=VSS}
C {lab_pin.sym} 3620 450 0 0 {name=le4b lab=VSS}
T {1 fin: parallel to Ne5} 3660 430 0 0 0.15 0.15 {}
C {nfet.sym} 3600 600 0 0 {name=Ne5 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 570 0 0 {name=le5d lab=e3}
C {lab_pin.sym} 3580 600 0 0 {name=le5g lab=SB}
C {lab_pin.sym} 3620 630 0 0 {name=le5s lab=VSS}
C {lab_pin.sym} 3620 600 0 0 {name=le5b lab=VSS}
T {1 fin: as Ne4} 3660 580 0 0 0.15 0.15 {}
C {pfet.sym} 3600 750 0 0 {name=Ne6 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 720 0 0 {name=le6s lab=e6}
C {lab_pin.sym} 3580 750 0 0 {name=le6g lab=SA}
C {lab_pin.sym} 3620 780 0 0 {name=le6d lab=CB}
C {lab_pin.sym} 3620 750 0 0 {name=le6b lab=VDD}
T {1 fin: NOT SA AND NOT SB pulls CB up (dual of Ne1-Ne2)} 3660 730 0 0 0.15 0.15 {}
C {pfet.sym} 3600 900 0 0 {name=Ne7 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 870 0 0 {name=le7s lab=VDD}
C {lab_pin.sym} 3580 900 0 0 {name=le7g lab=SB}
C {lab_pin.sym} 3620 930 0 0 {name=le7d lab=e6}
C {lab_pin.sym} 3620 900 0 0 {name=le7b lab=VDD}
T {1 fin: series with Ne6} 3660 880 0 0 0.15 0.15 {}
C {pfet.sym} 3600 1050 0 0 {name=Ne8 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 1020 0 0 {name=le8s lab=e8}
C {lab_pin.sym} 3580 1050 0 0 {name=le8g lab=SLIP}
C {lab_pin.sym} 3620 1080 0 0 {name=le8d lab=CB}
C {lab_pin.sym} 3620 1050 0 0 {name=le8b lab=VDD}
T {1 fin: holding path (dual of Ne3)} 3660 1030 0 0 0.15 0.15 {}
C {pfet.sym} 3600 1200 0 0 {name=Ne9 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 1170 0 0 {name=le9s lab=VDD}
C {lab_pin.sym} 3580 1200 0 0 {name=le9g lab=SA}
C {lab_pin.sym} 3620 1230 0 0 {name=le9d lab=e8}
C {lab_pin.sym} 3620 1200 0 0 {name=le9b lab=VDD}
T {1 fin: parallel to Ne10} 3660 1180 0 0 0.15 0.15 {}
C {pfet.sym} 3600 1350 0 0 {name=Ne10 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3620 1320 0 0 {name=le10s lab=VDD}
C {lab_pin.sym} 3580 1350 0 0 {name=le10g lab=SB}
C {lab_pin.sym} 3620 1380 0 0 {name=le10d lab=e8}
C {lab_pin.sym} 3620 1350 0 0 {name=le10b lab=VDD}
T {1 fin: as Ne9} 3660 1330 0 0 0.15 0.15 {}
C {nfet.sym} 3600 1500 0 0 {name=Nf1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3620 1470 0 0 {name=lf1d lab=SLIP}
C {lab_pin.sym} 3580 1500 0 0 {name=lf1g lab=CB}
C {lab_pin.sym} 3620 1530 0 0 {name=lf1s lab=VSS}
C {lab_pin.sym} 3620 1500 0 0 {name=lf1b lab=VSS}
T {2 fins: SLIP drives the logic's input wire (2 fF) and the C-element's feedback} 3660 1480 0 0 0.15 0.15 {}
C {pfet.sym} 3600 1650 0 0 {name=Nf2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3620 1620 0 0 {name=lf2s lab=VDD}
C {lab_pin.sym} 3580 1650 0 0 {name=lf2g lab=CB}
C {lab_pin.sym} 3620 1680 0 0 {name=lf2d lab=SLIP}
C {lab_pin.sym} 3620 1650 0 0 {name=lf2b lab=VDD}
T {2 fins: pair of Nf1} 3660 1630 0 0 0.15 0.15 {}
T {Wire loads: cw_local on every net inside the block} 4480 -120 0 0 0.3 0.3 {}
C {wcap.sym} 4500 0 0 0 {name=CW1}
C {lab_pin.sym} 4500 0 0 0 {name=lw1 lab=CK}
C {wcap.sym} 4500 60 0 0 {name=CW2}
C {lab_pin.sym} 4500 60 0 0 {name=lw2 lab=a1}
C {wcap.sym} 4500 120 0 0 {name=CW3}
C {lab_pin.sym} 4500 120 0 0 {name=lw3 lab=XA}
C {wcap.sym} 4500 180 0 0 {name=CW4}
C {lab_pin.sym} 4500 180 0 0 {name=lw4 lab=YA}
C {wcap.sym} 4500 240 0 0 {name=CW5}
C {lab_pin.sym} 4500 240 0 0 {name=lw5 lab=a5}
C {wcap.sym} 4500 300 0 0 {name=CW6}
C {lab_pin.sym} 4500 300 0 0 {name=lw6 lab=R2}
C {wcap.sym} 4500 360 0 0 {name=CW7}
C {lab_pin.sym} 4500 360 0 0 {name=lw7 lab=a8}
C {wcap.sym} 4500 420 0 0 {name=CW8}
C {lab_pin.sym} 4500 420 0 0 {name=lw8 lab=b1}
C {wcap.sym} 4500 480 0 0 {name=CW9}
C {lab_pin.sym} 4500 480 0 0 {name=lw9 lab=XB}
C {wcap.sym} 4500 540 0 0 {name=CW10}
C {lab_pin.sym} 4500 540 0 0 {name=lw10 lab=YB}
C {wcap.sym} 4500 600 0 0 {name=CW11}
C {lab_pin.sym} 4500 600 0 0 {name=lw11 lab=b5}
C {wcap.sym} 4500 660 0 0 {name=CW12}
C {lab_pin.sym} 4500 660 0 0 {name=lw12 lab=R2F}
C {wcap.sym} 4500 720 0 0 {name=CW13}
C {lab_pin.sym} 4500 720 0 0 {name=lw13 lab=b8}
C {wcap.sym} 4500 780 0 0 {name=CW14}
C {lab_pin.sym} 4500 780 0 0 {name=lw14 lab=c1}
C {wcap.sym} 4500 840 0 0 {name=CW15}
C {lab_pin.sym} 4500 840 0 0 {name=lw15 lab=XC}
C {wcap.sym} 4500 900 0 0 {name=CW16}
C {lab_pin.sym} 4500 900 0 0 {name=lw16 lab=YC}
C {wcap.sym} 4500 960 0 0 {name=CW17}
C {lab_pin.sym} 4500 960 0 0 {name=lw17 lab=c5}
C {wcap.sym} 4500 1020 0 0 {name=CW18}
C {lab_pin.sym} 4500 1020 0 0 {name=lw18 lab=SA}
C {wcap.sym} 4500 1080 0 0 {name=CW19}
C {lab_pin.sym} 4500 1080 0 0 {name=lw19 lab=c8}
C {wcap.sym} 4500 1140 0 0 {name=CW20}
C {lab_pin.sym} 4500 1140 0 0 {name=lw20 lab=d1}
C {wcap.sym} 4500 1200 0 0 {name=CW21}
C {lab_pin.sym} 4500 1200 0 0 {name=lw21 lab=XD}
C {wcap.sym} 4500 1260 0 0 {name=CW22}
C {lab_pin.sym} 4500 1260 0 0 {name=lw22 lab=YD}
C {wcap.sym} 4500 1320 0 0 {name=CW23}
C {lab_pin.sym} 4500 1320 0 0 {name=lw23 lab=d5}
C {wcap.sym} 4500 1380 0 0 {name=CW24}
C {lab_pin.sym} 4500 1380 0 0 {name=lw24 lab=SB}
C {wcap.sym} 4500 1440 0 0 {name=CW25}
C {lab_pin.sym} 4500 1440 0 0 {name=lw25 lab=d8}
C {wcap.sym} 4500 1500 0 0 {name=CW26}
C {lab_pin.sym} 4500 1500 0 0 {name=lw26 lab=CB}
C {wcap.sym} 4500 1560 0 0 {name=CW27}
C {lab_pin.sym} 4500 1560 0 0 {name=lw27 lab=e1}
C {wcap.sym} 4500 1620 0 0 {name=CW28}
C {lab_pin.sym} 4500 1620 0 0 {name=lw28 lab=e3}
C {wcap.sym} 4500 1680 0 0 {name=CW29}
C {lab_pin.sym} 4500 1680 0 0 {name=lw29 lab=e6}
C {wcap.sym} 4500 1740 0 0 {name=CW30}
C {lab_pin.sym} 4500 1740 0 0 {name=lw30 lab=e8}
