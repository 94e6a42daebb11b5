v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: phase-frequency detector. Two static resettable flip-flops with D = 1: REF rising sets UP,
FB rising sets DN. Each flip-flop is an arm latch E (set while the clock is low, cleared by R)
and an output latch Q (set by clock AND E, cleared by R); both are reset-dominant, so R or RST
held high keeps UP and DN low, and after a reset only the next rising edge sets Q again.
R = NAND(A, RSTB) with A = NAND(QU, QD): R rises when both are set or while RST is high.
The loop Q -> NAND -> NAND -> NOR -> Q, with the outputs' loads, sets the reset pulse (UP and DN
both high, 50 % to 50 %): about 41 ps at tt (benches/unit/pfd_pulses.sp), so the pump fully
turns on and the detector has no dead zone. A first cut had two more inverters in the reset
path (52 ps at tt); they were taken out (failure note "pfd: reset pulse longer than the plan's").
Outputs: UP = two inverters from QU; UPB = an always-on transmission gate and one inverter, so the
pair crosses near mid-rail for the pump's steering pairs. Same for DN, DNB. All devices are
static: no dynamic node, so any start state settles within one reference cycle.} -600 -560 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=REF}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=FB}
C {ipin.sym} -500 -80 0 0 {name=p5 lab=RST}
C {opin.sym} -500 -50 0 0 {name=p6 lab=UP}
C {opin.sym} -500 -20 0 0 {name=p7 lab=UPB}
C {opin.sym} -500 10 0 0 {name=p8 lab=DN}
C {opin.sym} -500 40 0 0 {name=p9 lab=DNB}
T {UP flip-flop (REF)} -20 -120 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nu1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=lu1d lab=CKBU}
C {lab_pin.sym} -20 0 0 0 {name=lu1g lab=REF}
C {lab_pin.sym} 20 30 0 0 {name=lu1s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lu1b lab=VSS}
T {1 fin: REF inverted for the arm latch; light load on REF, arming is not timed} 60 -20 0 0 0.15 0.15 {}
C {pfet.sym} 0 150 0 0 {name=Nu2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 120 0 0 {name=lu2s lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=lu2g lab=REF}
C {lab_pin.sym} 20 180 0 0 {name=lu2d lab=CKBU}
C {lab_pin.sym} 20 150 0 0 {name=lu2b lab=VDD}
T {1 fin: pair of Nu1} 60 130 0 0 0.15 0.15 {}
C {nfet.sym} 0 300 0 0 {name=Nu3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 270 0 0 {name=lu3d lab=XU}
C {lab_pin.sym} -20 300 0 0 {name=lu3g lab=CKBU}
C {lab_pin.sym} 20 330 0 0 {name=lu3s lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=lu3b lab=VSS}
T {1 fin: XU = NOR(CKBU, EU), arm latch feedback; not on the timed path} 60 280 0 0 0.15 0.15 {}
C {nfet.sym} 0 450 0 0 {name=Nu4 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 420 0 0 {name=lu4d lab=XU}
C {lab_pin.sym} -20 450 0 0 {name=lu4g lab=EU}
C {lab_pin.sym} 20 480 0 0 {name=lu4s lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=lu4b lab=VSS}
T {1 fin: as Nu3} 60 430 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=Nu5 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 570 0 0 {name=lu5s lab=nu5}
C {lab_pin.sym} -20 600 0 0 {name=lu5g lab=CKBU}
C {lab_pin.sym} 20 630 0 0 {name=lu5d lab=XU}
C {lab_pin.sym} 20 600 0 0 {name=lu5b lab=VDD}
T {2 fins: series pair of the NOR, twice the n device for equal edges} 60 580 0 0 0.15 0.15 {}
C {pfet.sym} 0 750 0 0 {name=Nu6 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 720 0 0 {name=lu6s lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=lu6g lab=EU}
C {lab_pin.sym} 20 780 0 0 {name=lu6d lab=nu5}
C {lab_pin.sym} 20 750 0 0 {name=lu6b lab=VDD}
T {2 fins: as Nu5} 60 730 0 0 0.15 0.15 {}
C {nfet.sym} 0 900 0 0 {name=Nu7 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 870 0 0 {name=lu7d lab=EU}
C {lab_pin.sym} -20 900 0 0 {name=lu7g lab=R}
C {lab_pin.sym} 20 930 0 0 {name=lu7s lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=lu7b lab=VSS}
T {1 fin: EU = NOR(R, XU); R clears the arm within the reset pulse} 60 880 0 0 0.15 0.15 {}
C {nfet.sym} 0 1050 0 0 {name=Nu8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1020 0 0 {name=lu8d lab=EU}
C {lab_pin.sym} -20 1050 0 0 {name=lu8g lab=XU}
C {lab_pin.sym} 20 1080 0 0 {name=lu8s lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=lu8b lab=VSS}
T {1 fin: latch hold, not timed} 60 1030 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=Nu9 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=lu9s lab=nu9}
C {lab_pin.sym} -20 1200 0 0 {name=lu9g lab=XU}
C {lab_pin.sym} 20 1230 0 0 {name=lu9d lab=EU}
C {lab_pin.sym} 20 1200 0 0 {name=lu9b lab=VDD}
T {2 fins: series pair, arms E while REF is low (ns available)} 60 1180 0 0 0.15 0.15 {}
C {pfet.sym} 0 1350 0 0 {name=Nu10 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1320 0 0 {name=lu10s lab=VDD}
C {lab_pin.sym} -20 1350 0 0 {name=lu10g lab=R}
C {lab_pin.sym} 20 1380 0 0 {name=lu10d lab=nu9}
C {lab_pin.sym} 20 1350 0 0 {name=lu10b lab=VDD}
T {2 fins: as Nu9} 60 1330 0 0 0.15 0.15 {}
C {nfet.sym} 0 1500 0 0 {name=Nu11 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1470 0 0 {name=lu11d lab=YU}
C {lab_pin.sym} -20 1500 0 0 {name=lu11g lab=REF}
C {lab_pin.sym} 20 1530 0 0 {name=lu11s lab=nu11}
C {lab_pin.sym} 20 1500 0 0 {name=lu11b lab=VSS}
T {2 fins: YU = NOT(REF.EU + QU); REF AND E pulls YU down: the set edge, sets the detector's delay} 60 1480 0 0 0.15 0.15 {}
C {nfet.sym} 0 1650 0 0 {name=Nu12 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1620 0 0 {name=lu12d lab=nu11}
C {lab_pin.sym} -20 1650 0 0 {name=lu12g lab=EU}
C {lab_pin.sym} 20 1680 0 0 {name=lu12s lab=VSS}
C {lab_pin.sym} 20 1650 0 0 {name=lu12b lab=VSS}
T {2 fins: series with Nu11, same size} 60 1630 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=Nu13 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1770 0 0 {name=lu13d lab=YU}
C {lab_pin.sym} -20 1800 0 0 {name=lu13g lab=QU}
C {lab_pin.sym} 20 1830 0 0 {name=lu13s lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=lu13b lab=VSS}
T {1 fin: holds YU low while QU is high, not timed} 60 1780 0 0 0.15 0.15 {}
C {pfet.sym} 0 1950 0 0 {name=Nu14 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 1920 0 0 {name=lu14s lab=nu14}
C {lab_pin.sym} -20 1950 0 0 {name=lu14g lab=QU}
C {lab_pin.sym} 20 1980 0 0 {name=lu14d lab=YU}
C {lab_pin.sym} 20 1950 0 0 {name=lu14b lab=VDD}
T {2 fins: YU rises after a reset (QU low and REF.E low); in series with Nu15 or Nu16} 60 1930 0 0 0.15 0.15 {}
C {pfet.sym} 0 2100 0 0 {name=Nu15 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 2070 0 0 {name=lu15s lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=lu15g lab=REF}
C {lab_pin.sym} 20 2130 0 0 {name=lu15d lab=nu14}
C {lab_pin.sym} 20 2100 0 0 {name=lu15b lab=VDD}
T {2 fins: as Nu14} 60 2080 0 0 0.15 0.15 {}
C {pfet.sym} 0 2250 0 0 {name=Nu16 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 2220 0 0 {name=lu16s lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=lu16g lab=EU}
C {lab_pin.sym} 20 2280 0 0 {name=lu16d lab=nu14}
C {lab_pin.sym} 20 2250 0 0 {name=lu16b lab=VDD}
T {2 fins: as Nu14} 60 2230 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=Nu17 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 2370 0 0 {name=lu17d lab=QU}
C {lab_pin.sym} -20 2400 0 0 {name=lu17g lab=R}
C {lab_pin.sym} 20 2430 0 0 {name=lu17s lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=lu17b lab=VSS}
T {2 fins: QU = NOR(R, YU); R clears QU: ends the reset pulse, drives the NAND and output stage} 60 2380 0 0 0.15 0.15 {}
C {nfet.sym} 0 2550 0 0 {name=Nu18 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 2520 0 0 {name=lu18d lab=QU}
C {lab_pin.sym} -20 2550 0 0 {name=lu18g lab=YU}
C {lab_pin.sym} 20 2580 0 0 {name=lu18s lab=VSS}
C {lab_pin.sym} 20 2550 0 0 {name=lu18b lab=VSS}
T {2 fins: as Nu17} 60 2530 0 0 0.15 0.15 {}
C {pfet.sym} 0 2700 0 0 {name=Nu19 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 2670 0 0 {name=lu19s lab=nu19}
C {lab_pin.sym} -20 2700 0 0 {name=lu19g lab=YU}
C {lab_pin.sym} 20 2730 0 0 {name=lu19d lab=QU}
C {lab_pin.sym} 20 2700 0 0 {name=lu19b lab=VDD}
T {4 fins: series pair raises QU (the set edge) into 9 fins of gates and the output gate} 60 2680 0 0 0.15 0.15 {}
C {pfet.sym} 0 2850 0 0 {name=Nu20 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 2820 0 0 {name=lu20s lab=VDD}
C {lab_pin.sym} -20 2850 0 0 {name=lu20g lab=R}
C {lab_pin.sym} 20 2880 0 0 {name=lu20d lab=nu19}
C {lab_pin.sym} 20 2850 0 0 {name=lu20b lab=VDD}
T {4 fins: as Nu19} 60 2830 0 0 0.15 0.15 {}
T {DN flip-flop (FB), the same as UP's} 880 -120 0 0 0.3 0.3 {}
C {nfet.sym} 900 0 0 0 {name=Nd1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=ld1d lab=CKBD}
C {lab_pin.sym} 880 0 0 0 {name=ld1g lab=FB}
C {lab_pin.sym} 920 30 0 0 {name=ld1s lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=ld1b lab=VSS}
T {1 fin: as Nu1} 960 -20 0 0 0.15 0.15 {}
C {pfet.sym} 900 150 0 0 {name=Nd2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 120 0 0 {name=ld2s lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=ld2g lab=FB}
C {lab_pin.sym} 920 180 0 0 {name=ld2d lab=CKBD}
C {lab_pin.sym} 920 150 0 0 {name=ld2b lab=VDD}
T {1 fin: as Nu2} 960 130 0 0 0.15 0.15 {}
C {nfet.sym} 900 300 0 0 {name=Nd3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 270 0 0 {name=ld3d lab=XD}
C {lab_pin.sym} 880 300 0 0 {name=ld3g lab=CKBD}
C {lab_pin.sym} 920 330 0 0 {name=ld3s lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=ld3b lab=VSS}
T {1 fin: as Nu3} 960 280 0 0 0.15 0.15 {}
C {nfet.sym} 900 450 0 0 {name=Nd4 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 420 0 0 {name=ld4d lab=XD}
C {lab_pin.sym} 880 450 0 0 {name=ld4g lab=ED}
C {lab_pin.sym} 920 480 0 0 {name=ld4s lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=ld4b lab=VSS}
T {1 fin: as Nu4} 960 430 0 0 0.15 0.15 {}
C {pfet.sym} 900 600 0 0 {name=Nd5 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 570 0 0 {name=ld5s lab=nd5}
C {lab_pin.sym} 880 600 0 0 {name=ld5g lab=CKBD}
C {lab_pin.sym} 920 630 0 0 {name=ld5d lab=XD}
C {lab_pin.sym} 920 600 0 0 {name=ld5b lab=VDD}
T {2 fins: as Nu5} 960 580 0 0 0.15 0.15 {}
C {pfet.sym} 900 750 0 0 {name=Nd6 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 720 0 0 {name=ld6s lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=ld6g lab=ED}
C {lab_pin.sym} 920 780 0 0 {name=ld6d lab=nd5}
C {lab_pin.sym} 920 750 0 0 {name=ld6b lab=VDD}
T {2 fins: as Nu6} 960 730 0 0 0.15 0.15 {}
C {nfet.sym} 900 900 0 0 {name=Nd7 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 870 0 0 {name=ld7d lab=ED}
C {lab_pin.sym} 880 900 0 0 {name=ld7g lab=R}
C {lab_pin.sym} 920 930 0 0 {name=ld7s lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=ld7b lab=VSS}
T {1 fin: as Nu7} 960 880 0 0 0.15 0.15 {}
C {nfet.sym} 900 1050 0 0 {name=Nd8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1020 0 0 {name=ld8d lab=ED}
C {lab_pin.sym} 880 1050 0 0 {name=ld8g lab=XD}
C {lab_pin.sym} 920 1080 0 0 {name=ld8s lab=VSS}
C {lab_pin.sym} 920 1050 0 0 {name=ld8b lab=VSS}
T {1 fin: as Nu8} 960 1030 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=Nd9 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1170 0 0 {name=ld9s lab=nd9}
C {lab_pin.sym} 880 1200 0 0 {name=ld9g lab=XD}
C {lab_pin.sym} 920 1230 0 0 {name=ld9d lab=ED}
C {lab_pin.sym} 920 1200 0 0 {name=ld9b lab=VDD}
T {2 fins: as Nu9} 960 1180 0 0 0.15 0.15 {}
C {pfet.sym} 900 1350 0 0 {name=Nd10 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1320 0 0 {name=ld10s lab=VDD}
C {lab_pin.sym} 880 1350 0 0 {name=ld10g lab=R}
C {lab_pin.sym} 920 1380 0 0 {name=ld10d lab=nd9}
C {lab_pin.sym} 920 1350 0 0 {name=ld10b lab=VDD}
T {2 fins: as Nu10} 960 1330 0 0 0.15 0.15 {}
C {nfet.sym} 900 1500 0 0 {name=Nd11 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1470 0 0 {name=ld11d lab=YD}
C {lab_pin.sym} 880 1500 0 0 {name=ld11g lab=FB}
C {lab_pin.sym} 920 1530 0 0 {name=ld11s lab=nd11}
C {lab_pin.sym} 920 1500 0 0 {name=ld11b lab=VSS}
T {2 fins: as Nu11 (equal delay from REF and from FB)} 960 1480 0 0 0.15 0.15 {}
C {nfet.sym} 900 1650 0 0 {name=Nd12 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1620 0 0 {name=ld12d lab=nd11}
C {lab_pin.sym} 880 1650 0 0 {name=ld12g lab=ED}
C {lab_pin.sym} 920 1680 0 0 {name=ld12s lab=VSS}
C {lab_pin.sym} 920 1650 0 0 {name=ld12b lab=VSS}
T {2 fins: as Nu12} 960 1630 0 0 0.15 0.15 {}
C {nfet.sym} 900 1800 0 0 {name=Nd13 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 920 1770 0 0 {name=ld13d lab=YD}
C {lab_pin.sym} 880 1800 0 0 {name=ld13g lab=QD}
C {lab_pin.sym} 920 1830 0 0 {name=ld13s lab=VSS}
C {lab_pin.sym} 920 1800 0 0 {name=ld13b lab=VSS}
T {1 fin: as Nu13} 960 1780 0 0 0.15 0.15 {}
C {pfet.sym} 900 1950 0 0 {name=Nd14 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 1920 0 0 {name=ld14s lab=nd14}
C {lab_pin.sym} 880 1950 0 0 {name=ld14g lab=QD}
C {lab_pin.sym} 920 1980 0 0 {name=ld14d lab=YD}
C {lab_pin.sym} 920 1950 0 0 {name=ld14b lab=VDD}
T {2 fins: as Nu14} 960 1930 0 0 0.15 0.15 {}
C {pfet.sym} 900 2100 0 0 {name=Nd15 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 2070 0 0 {name=ld15s lab=VDD}
C {lab_pin.sym} 880 2100 0 0 {name=ld15g lab=FB}
C {lab_pin.sym} 920 2130 0 0 {name=ld15d lab=nd14}
C {lab_pin.sym} 920 2100 0 0 {name=ld15b lab=VDD}
T {2 fins: as Nu15} 960 2080 0 0 0.15 0.15 {}
C {pfet.sym} 900 2250 0 0 {name=Nd16 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 2220 0 0 {name=ld16s lab=VDD}
C {lab_pin.sym} 880 2250 0 0 {name=ld16g lab=ED}
C {lab_pin.sym} 920 2280 0 0 {name=ld16d lab=nd14}
C {lab_pin.sym} 920 2250 0 0 {name=ld16b lab=VDD}
T {2 fins: as Nu16} 960 2230 0 0 0.15 0.15 {}
C {nfet.sym} 900 2400 0 0 {name=Nd17 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 2370 0 0 {name=ld17d lab=QD}
C {lab_pin.sym} 880 2400 0 0 {name=ld17g lab=R}
C {lab_pin.sym} 920 2430 0 0 {name=ld17s lab=VSS}
C {lab_pin.sym} 920 2400 0 0 {name=ld17b lab=VSS}
T {2 fins: as Nu17} 960 2380 0 0 0.15 0.15 {}
C {nfet.sym} 900 2550 0 0 {name=Nd18 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 920 2520 0 0 {name=ld18d lab=QD}
C {lab_pin.sym} 880 2550 0 0 {name=ld18g lab=YD}
C {lab_pin.sym} 920 2580 0 0 {name=ld18s lab=VSS}
C {lab_pin.sym} 920 2550 0 0 {name=ld18b lab=VSS}
T {2 fins: as Nu18} 960 2530 0 0 0.15 0.15 {}
C {pfet.sym} 900 2700 0 0 {name=Nd19 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 920 2670 0 0 {name=ld19s lab=nd19}
C {lab_pin.sym} 880 2700 0 0 {name=ld19g lab=YD}
C {lab_pin.sym} 920 2730 0 0 {name=ld19d lab=QD}
C {lab_pin.sym} 920 2700 0 0 {name=ld19b lab=VDD}
T {4 fins: as Nu19} 960 2680 0 0 0.15 0.15 {}
C {pfet.sym} 900 2850 0 0 {name=Nd20 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 920 2820 0 0 {name=ld20s lab=VDD}
C {lab_pin.sym} 880 2850 0 0 {name=ld20g lab=R}
C {lab_pin.sym} 920 2880 0 0 {name=ld20d lab=nd19}
C {lab_pin.sym} 920 2850 0 0 {name=ld20b lab=VDD}
T {4 fins: as Nu20} 960 2830 0 0 0.15 0.15 {}
T {Reset: R = NAND(A, RSTB), A = NAND(QU, QD)} 1780 -120 0 0 0.3 0.3 {}
C {nfet.sym} 1800 0 0 0 {name=Nr1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=lr1d lab=A}
C {lab_pin.sym} 1780 0 0 0 {name=lr1g lab=QU}
C {lab_pin.sym} 1820 30 0 0 {name=lr1s lab=nr1}
T {1 fin: A = NAND(QU, QD); 1 fin keeps the load on QU and QD small, part of the reset delay} 1860 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 0 0 0 {name=lr1b lab=VSS}
C {nfet.sym} 1800 150 0 0 {name=Nr2 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 120 0 0 {name=lr2d lab=nr1}
C {lab_pin.sym} 1780 150 0 0 {name=lr2g lab=QD}
C {lab_pin.sym} 1820 180 0 0 {name=lr2s lab=VSS}
C {lab_pin.sym} 1820 150 0 0 {name=lr2b lab=VSS}
T {1 fin: series with Nr1} 1860 130 0 0 0.15 0.15 {}
C {pfet.sym} 1800 300 0 0 {name=Nr3 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=lr3s lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=lr3g lab=QU}
C {lab_pin.sym} 1820 330 0 0 {name=lr3d lab=A}
C {lab_pin.sym} 1820 300 0 0 {name=lr3b lab=VDD}
T {1 fin: A rises when either Q clears; ends R, not critical} 1860 280 0 0 0.15 0.15 {}
C {pfet.sym} 1800 450 0 0 {name=Nr4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 420 0 0 {name=lr4s lab=VDD}
C {lab_pin.sym} 1780 450 0 0 {name=lr4g lab=QD}
C {lab_pin.sym} 1820 480 0 0 {name=lr4d lab=A}
C {lab_pin.sym} 1820 450 0 0 {name=lr4b lab=VDD}
T {1 fin: as Nr3} 1860 430 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=Nr5 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 570 0 0 {name=lr5d lab=RSTB}
C {lab_pin.sym} 1780 600 0 0 {name=lr5g lab=RST}
C {lab_pin.sym} 1820 630 0 0 {name=lr5s lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=lr5b lab=VSS}
T {1 fin: RST inverted; RST is a static level from the logic} 1860 580 0 0 0.15 0.15 {}
C {pfet.sym} 1800 750 0 0 {name=Nr6 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1820 720 0 0 {name=lr6s lab=VDD}
C {lab_pin.sym} 1780 750 0 0 {name=lr6g lab=RST}
C {lab_pin.sym} 1820 780 0 0 {name=lr6d lab=RSTB}
C {lab_pin.sym} 1820 750 0 0 {name=lr6b lab=VDD}
T {1 fin: pair of Nr5} 1860 730 0 0 0.15 0.15 {}
C {nfet.sym} 1800 900 0 0 {name=Nr7 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 870 0 0 {name=lr7d lab=R}
C {lab_pin.sym} 1780 900 0 0 {name=lr7g lab=A}
C {lab_pin.sym} 1820 930 0 0 {name=lr7s lab=nr7}
C {lab_pin.sym} 1820 900 0 0 {name=lr7b lab=VSS}
T {2 fins: R falls (reset ends) into 18 fins of NOR gates} 1860 880 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1050 0 0 {name=Nr8 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1020 0 0 {name=lr8d lab=nr7}
C {lab_pin.sym} 1780 1050 0 0 {name=lr8g lab=RSTB}
C {lab_pin.sym} 1820 1080 0 0 {name=lr8s lab=VSS}
C {lab_pin.sym} 1820 1050 0 0 {name=lr8b lab=VSS}
T {2 fins: series with Nr7} 1860 1030 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=Nr9 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=lr9s lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=lr9g lab=A}
C {lab_pin.sym} 1820 1230 0 0 {name=lr9d lab=R}
C {lab_pin.sym} 1820 1200 0 0 {name=lr9b lab=VDD}
T {2 fins: R rises (reset starts) into 18 fins of NOR gates; its delay is part of the reset pulse} 1860 1180 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1350 0 0 {name=Nr10 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1820 1320 0 0 {name=lr10s lab=VDD}
C {lab_pin.sym} 1780 1350 0 0 {name=lr10g lab=RSTB}
C {lab_pin.sym} 1820 1380 0 0 {name=lr10d lab=R}
C {lab_pin.sym} 1820 1350 0 0 {name=lr10b lab=VDD}
T {2 fins: RST holds R high} 1860 1330 0 0 0.15 0.15 {}
T {Outputs: UP = INV(INV(QU)), UPB = INV(TG(QU)); DN, DNB the same} 2680 -120 0 0 0.3 0.3 {}
C {nfet.sym} 2700 0 0 0 {name=No1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 -30 0 0 {name=lo1d lab=QUB}
C {lab_pin.sym} 2680 0 0 0 {name=lo1g lab=QU}
C {lab_pin.sym} 2720 30 0 0 {name=lo1s lab=VSS}
C {lab_pin.sym} 2720 0 0 0 {name=lo1b lab=VSS}
T {2 fins: drives the 4-fin output inverter at fanout 2} 2760 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2700 150 0 0 {name=No2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 120 0 0 {name=lo2s lab=VDD}
C {lab_pin.sym} 2680 150 0 0 {name=lo2g lab=QU}
C {lab_pin.sym} 2720 180 0 0 {name=lo2d lab=QUB}
C {lab_pin.sym} 2720 150 0 0 {name=lo2b lab=VDD}
T {2 fins: pair of No1} 2760 130 0 0 0.15 0.15 {}
C {nfet.sym} 2700 300 0 0 {name=No3 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 270 0 0 {name=lo3d lab=QUT}
C {lab_pin.sym} 2680 300 0 0 {name=lo3g lab=VDD}
C {lab_pin.sym} 2720 330 0 0 {name=lo3s lab=QU}
C {lab_pin.sym} 2720 300 0 0 {name=lo3b lab=VSS}
T {2 fins: always-on gate, as slow as No1-No2 so UPB switches with UP} 2760 280 0 0 0.15 0.15 {}
C {pfet.sym} 2700 450 0 0 {name=No4 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 420 0 0 {name=lo4s lab=QU}
C {lab_pin.sym} 2680 450 0 0 {name=lo4g lab=VSS}
C {lab_pin.sym} 2720 480 0 0 {name=lo4d lab=QUT}
C {lab_pin.sym} 2720 450 0 0 {name=lo4b lab=VDD}
T {2 fins: p half of the gate, passes the high level} 2760 430 0 0 0.15 0.15 {}
C {nfet.sym} 2700 600 0 0 {name=No5 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 570 0 0 {name=lo5d lab=UP}
C {lab_pin.sym} 2680 600 0 0 {name=lo5g lab=QUB}
C {lab_pin.sym} 2720 630 0 0 {name=lo5s lab=VSS}
C {lab_pin.sym} 2720 600 0 0 {name=lo5b lab=VSS}
T {4 fins: drives the pump's steering gate and 2 fF of wire in about 10 ps} 2760 580 0 0 0.15 0.15 {}
C {pfet.sym} 2700 750 0 0 {name=No6 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 720 0 0 {name=lo6s lab=VDD}
C {lab_pin.sym} 2680 750 0 0 {name=lo6g lab=QUB}
C {lab_pin.sym} 2720 780 0 0 {name=lo6d lab=UP}
C {lab_pin.sym} 2720 750 0 0 {name=lo6b lab=VDD}
T {4 fins: pair of No5} 2760 730 0 0 0.15 0.15 {}
C {nfet.sym} 2700 900 0 0 {name=No7 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 870 0 0 {name=lo7d lab=UPB}
C {lab_pin.sym} 2680 900 0 0 {name=lo7g lab=QUT}
C {lab_pin.sym} 2720 930 0 0 {name=lo7s lab=VSS}
C {lab_pin.sym} 2720 900 0 0 {name=lo7b lab=VSS}
T {4 fins: as No5, for UPB} 2760 880 0 0 0.15 0.15 {}
C {pfet.sym} 2700 1050 0 0 {name=No8 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 1020 0 0 {name=lo8s lab=VDD}
C {lab_pin.sym} 2680 1050 0 0 {name=lo8g lab=QUT}
C {lab_pin.sym} 2720 1080 0 0 {name=lo8d lab=UPB}
C {lab_pin.sym} 2720 1050 0 0 {name=lo8b lab=VDD}
T {4 fins: pair of No7} 2760 1030 0 0 0.15 0.15 {}
C {nfet.sym} 2700 1200 0 0 {name=No9 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 1170 0 0 {name=lo9d lab=QDB}
C {lab_pin.sym} 2680 1200 0 0 {name=lo9g lab=QD}
C {lab_pin.sym} 2720 1230 0 0 {name=lo9s lab=VSS}
C {lab_pin.sym} 2720 1200 0 0 {name=lo9b lab=VSS}
T {2 fins: as No1} 2760 1180 0 0 0.15 0.15 {}
C {pfet.sym} 2700 1350 0 0 {name=No10 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 1320 0 0 {name=lo10s lab=VDD}
C {lab_pin.sym} 2680 1350 0 0 {name=lo10g lab=QD}
C {lab_pin.sym} 2720 1380 0 0 {name=lo10d lab=QDB}
C {lab_pin.sym} 2720 1350 0 0 {name=lo10b lab=VDD}
T {2 fins: as No2} 2760 1330 0 0 0.15 0.15 {}
C {nfet.sym} 2700 1500 0 0 {name=No11 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 1470 0 0 {name=lo11d lab=QDT}
C {lab_pin.sym} 2680 1500 0 0 {name=lo11g lab=VDD}
C {lab_pin.sym} 2720 1530 0 0 {name=lo11s lab=QD}
C {lab_pin.sym} 2720 1500 0 0 {name=lo11b lab=VSS}
T {2 fins: as No3} 2760 1480 0 0 0.15 0.15 {}
C {pfet.sym} 2700 1650 0 0 {name=No12 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2720 1620 0 0 {name=lo12s lab=QD}
C {lab_pin.sym} 2680 1650 0 0 {name=lo12g lab=VSS}
C {lab_pin.sym} 2720 1680 0 0 {name=lo12d lab=QDT}
C {lab_pin.sym} 2720 1650 0 0 {name=lo12b lab=VDD}
T {2 fins: as No4} 2760 1630 0 0 0.15 0.15 {}
C {nfet.sym} 2700 1800 0 0 {name=No13 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 1770 0 0 {name=lo13d lab=DN}
C {lab_pin.sym} 2680 1800 0 0 {name=lo13g lab=QDB}
C {lab_pin.sym} 2720 1830 0 0 {name=lo13s lab=VSS}
C {lab_pin.sym} 2720 1800 0 0 {name=lo13b lab=VSS}
T {4 fins: as No5, for DN} 2760 1780 0 0 0.15 0.15 {}
C {pfet.sym} 2700 1950 0 0 {name=No14 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 1920 0 0 {name=lo14s lab=VDD}
C {lab_pin.sym} 2680 1950 0 0 {name=lo14g lab=QDB}
C {lab_pin.sym} 2720 1980 0 0 {name=lo14d lab=DN}
C {lab_pin.sym} 2720 1950 0 0 {name=lo14b lab=VDD}
T {4 fins: pair of No13} 2760 1930 0 0 0.15 0.15 {}
C {nfet.sym} 2700 2100 0 0 {name=No15 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 2070 0 0 {name=lo15d lab=DNB}
C {lab_pin.sym} 2680 2100 0 0 {name=lo15g lab=QDT}
C {lab_pin.sym} 2720 2130 0 0 {name=lo15s lab=VSS}
C {lab_pin.sym} 2720 2100 0 0 {name=lo15b lab=VSS}
T {4 fins: as No7, for DNB} 2760 2080 0 0 0.15 0.15 {}
C {pfet.sym} 2700 2250 0 0 {name=No16 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2720 2220 0 0 {name=lo16s lab=VDD}
C {lab_pin.sym} 2680 2250 0 0 {name=lo16g lab=QDT}
C {lab_pin.sym} 2720 2280 0 0 {name=lo16d lab=DNB}
C {lab_pin.sym} 2720 2250 0 0 {name=lo16b lab=VDD}
T {4 fins: pair of No15} 2760 2230 0 0 0.15 0.15 {}
T {Wire loads: cw_local on every net inside the block} 3580 -120 0 0 0.3 0.3 {}
C {wcap.sym} 3600 0 0 0 {name=CW1}
C {lab_pin.sym} 3600 0 0 0 {name=lw1 lab=CKBU}
C {wcap.sym} 3600 60 0 0 {name=CW2}
C {lab_pin.sym} 3600 60 0 0 {name=lw2 lab=XU}
C {wcap.sym} 3600 120 0 0 {name=CW3}
C {lab_pin.sym} 3600 120 0 0 {name=lw3 lab=nu5}
C {wcap.sym} 3600 180 0 0 {name=CW4}
C {lab_pin.sym} 3600 180 0 0 {name=lw4 lab=EU}
C {wcap.sym} 3600 240 0 0 {name=CW5}
C {lab_pin.sym} 3600 240 0 0 {name=lw5 lab=nu9}
C {wcap.sym} 3600 300 0 0 {name=CW6}
C {lab_pin.sym} 3600 300 0 0 {name=lw6 lab=YU}
C {wcap.sym} 3600 360 0 0 {name=CW7}
C {lab_pin.sym} 3600 360 0 0 {name=lw7 lab=nu11}
C {wcap.sym} 3600 420 0 0 {name=CW8}
C {lab_pin.sym} 3600 420 0 0 {name=lw8 lab=nu14}
C {wcap.sym} 3600 480 0 0 {name=CW9}
C {lab_pin.sym} 3600 480 0 0 {name=lw9 lab=QU}
C {wcap.sym} 3600 540 0 0 {name=CW10}
C {lab_pin.sym} 3600 540 0 0 {name=lw10 lab=nu19}
C {wcap.sym} 3600 600 0 0 {name=CW11}
C {lab_pin.sym} 3600 600 0 0 {name=lw11 lab=CKBD}
C {wcap.sym} 3600 660 0 0 {name=CW12}
C {lab_pin.sym} 3600 660 0 0 {name=lw12 lab=XD}
C {wcap.sym} 3600 720 0 0 {name=CW13}
C {lab_pin.sym} 3600 720 0 0 {name=lw13 lab=nd5}
C {wcap.sym} 3600 780 0 0 {name=CW14}
C {lab_pin.sym} 3600 780 0 0 {name=lw14 lab=ED}
C {wcap.sym} 3600 840 0 0 {name=CW15}
C {lab_pin.sym} 3600 840 0 0 {name=lw15 lab=nd9}
C {wcap.sym} 3600 900 0 0 {name=CW16}
C {lab_pin.sym} 3600 900 0 0 {name=lw16 lab=YD}
C {wcap.sym} 3600 960 0 0 {name=CW17}
C {lab_pin.sym} 3600 960 0 0 {name=lw17 lab=nd11}
C {wcap.sym} 3600 1020 0 0 {name=CW18}
C {lab_pin.sym} 3600 1020 0 0 {name=lw18 lab=nd14}
C {wcap.sym} 3600 1080 0 0 {name=CW19}
C {lab_pin.sym} 3600 1080 0 0 {name=lw19 lab=QD}
C {wcap.sym} 3600 1140 0 0 {name=CW20}
C {lab_pin.sym} 3600 1140 0 0 {name=lw20 lab=nd19}
C {wcap.sym} 3600 1200 0 0 {name=CW21}
C {lab_pin.sym} 3600 1200 0 0 {name=lw21 lab=A}
C {wcap.sym} 3600 1260 0 0 {name=CW22}
C {lab_pin.sym} 3600 1260 0 0 {name=lw22 lab=nr1}
C {wcap.sym} 3600 1440 0 0 {name=CW23}
C {lab_pin.sym} 3600 1440 0 0 {name=lw23 lab=RSTB}
C {wcap.sym} 3600 1500 0 0 {name=CW24}
C {lab_pin.sym} 3600 1500 0 0 {name=lw24 lab=R}
C {wcap.sym} 3600 1560 0 0 {name=CW25}
C {lab_pin.sym} 3600 1560 0 0 {name=lw25 lab=nr7}
C {wcap.sym} 3600 1620 0 0 {name=CW26}
C {lab_pin.sym} 3600 1620 0 0 {name=lw26 lab=QUB}
C {wcap.sym} 3600 1680 0 0 {name=CW27}
C {lab_pin.sym} 3600 1680 0 0 {name=lw27 lab=QUT}
C {wcap.sym} 3600 1740 0 0 {name=CW28}
C {lab_pin.sym} 3600 1740 0 0 {name=lw28 lab=QDB}
C {wcap.sym} 3600 1800 0 0 {name=CW29}
C {lab_pin.sym} 3600 1800 0 0 {name=lw29 lab=QDT}
