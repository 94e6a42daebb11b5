v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: a resistor-referenced current and VREF = VDD/2 for the charge pump.} -400 -260 0 0 0.3 0.3 {}
T {IBIAS = VX/Rb: an amplifier (NoT..NoPM) holds X at VX = VDD/2 (R1, R2, an exact ratio), so the current is 4.8 uA x (VDD / 0.7 V) / rscale} -400 -225 0 0 0.2 0.2 {}
T {and Icp x R1 of the loop stays fixed over rscale. NoutP sources the copy into IBIAS (a diode-connected NMOS in the pump).} -400 -200 0 0 0.2 0.2 {}
T {VREF: a class-AB push-pull (NoN, NoP) whose gates sit one Vgs above and below the string's middle SM; it presets the filter through the pump's PRESET switch.} -400 -175 0 0 0.2 0.2 {}
T {Start-up: while X is low, Rsu lifts SU and NsuK pulls PG down until the loop carries current. EN low: TOP and LOW open, PG high, NT, SA and VREF low, SB high.} -400 -150 0 0 0.2 0.2 {}
C {iopin.sym} -400 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p3 lab=EN}
C {opin.sym} -400 40 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -400 80 0 0 {name=p5 lab=VREF}
C {pfet.sym} 0 0 0 0 {name=NeP model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=lNePs lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lNePg lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=lNePd lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=lNePb lab=VDD}
T {1 fin: EN is a static control} 60 -10 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=NeN model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 130 0 1 {name=lNeNd lab=ENB}
C {lab_pin.sym} -20 160 0 0 {name=lNeNg lab=EN}
C {lab_pin.sym} 20 190 0 1 {name=lNeNs lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=lNeNb lab=VSS}
T {1 fin: EN is a static control} 60 150 0 0 0.15 0.15 {}
C {pfet.sym} 0 320 0 0 {name=NenH model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 20 290 0 1 {name=lNenHs lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=lNenHg lab=ENB}
C {lab_pin.sym} 20 350 0 1 {name=lNenHd lab=TOP}
C {lab_pin.sym} 20 320 0 1 {name=lNenHb lab=VDD}
T {8 fins: ~4 mV drop at the 4.4 uA of string and divider; NenL drops about as much, so VX moves under 1 mV} 60 310 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=NenL model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 20 450 0 1 {name=lNenLd lab=LOW}
C {lab_pin.sym} -20 480 0 0 {name=lNenLg lab=EN}
C {lab_pin.sym} 20 510 0 1 {name=lNenLs lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=lNenLb lab=VSS}
T {8 fins: ~3 mV drop, matched to NenH so that VX stays at VDD/2} 60 470 0 0 0.15 0.15 {}
C {nfet.sym} 0 640 0 0 {name=NoffA model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 610 0 1 {name=lNoffAd lab=SA}
C {lab_pin.sym} -20 640 0 0 {name=lNoffAg lab=ENB}
C {lab_pin.sym} 20 670 0 1 {name=lNoffAs lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=lNoffAb lab=VSS}
T {1 fin: holds NoN off when disabled (no current flows)} 60 630 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=NoffB model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 770 0 1 {name=lNoffBs lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=lNoffBg lab=EN}
C {lab_pin.sym} 20 830 0 1 {name=lNoffBd lab=SB}
C {lab_pin.sym} 20 800 0 1 {name=lNoffBb lab=VDD}
T {1 fin: holds NoP off when disabled} 60 790 0 0 0.15 0.15 {}
C {nfet.sym} 0 960 0 0 {name=NoffV model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 930 0 1 {name=lNoffVd lab=VREF}
C {lab_pin.sym} -20 960 0 0 {name=lNoffVg lab=ENB}
C {lab_pin.sym} 20 990 0 1 {name=lNoffVs lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=lNoffVb lab=VSS}
T {1 fin: VREF defined (low) when disabled; rvt leaks pA when on} 60 950 0 0 0.15 0.15 {}
C {res.sym} 600 0 0 0 {name=R1 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lR1p lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=lR1m lab=VX}
T {200 k: VX = VDD/2 by ratio; 1.75 uA} 640 -10 0 0 0.15 0.15 {}
C {res.sym} 600 160 0 0 {name=R2 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 600 130 0 0 {name=lR2p lab=VX}
C {lab_pin.sym} 600 190 0 0 {name=lR2m lab=LOW}
T {200 k: equal to R1} 640 150 0 0 0.15 0.15 {}
C {res.sym} 600 320 0 0 {name=R3 value=\{60k*rscale\} m=1}
C {lab_pin.sym} 600 290 0 0 {name=lR3p lab=TOP}
C {lab_pin.sym} 600 350 0 0 {name=lR3m lab=SA}
T {60 k: ~3 uA in the string with 0.3 V across R3 + R4} 640 310 0 0 0.15 0.15 {}
C {nfet.sym} 600 480 0 0 {name=NsD model=nmos_slvt l=20n nfin=4 m=1}
C {lab_pin.sym} 620 450 0 1 {name=lNsDd lab=SA}
C {lab_pin.sym} 580 480 0 0 {name=lNsDg lab=SA}
C {lab_pin.sym} 620 510 0 1 {name=lNsDs lab=SM}
C {lab_pin.sym} 620 480 0 1 {name=lNsDb lab=VSS}
T {4 fins slvt: weak inversion, Vgs ~0.18 V; equal to NsP: VREF - VDD/2 is +2.4 mV at tt, -9 to +10 mV at ss_hot, ff_cold} 660 470 0 0 0.15 0.15 {}
C {pfet.sym} 600 640 0 0 {name=NsP model=pmos_slvt l=20n nfin=4 m=1}
C {lab_pin.sym} 620 610 0 1 {name=lNsPs lab=SM}
C {lab_pin.sym} 580 640 0 0 {name=lNsPg lab=SB}
C {lab_pin.sym} 620 670 0 1 {name=lNsPd lab=SB}
C {lab_pin.sym} 620 640 0 1 {name=lNsPb lab=VDD}
T {4 fins slvt: the string's lower level shift, as NsD} 660 630 0 0 0.15 0.15 {}
C {res.sym} 600 800 0 0 {name=R4 value=\{60k*rscale\} m=1}
C {lab_pin.sym} 600 770 0 0 {name=lR4p lab=SB}
C {lab_pin.sym} 600 830 0 0 {name=lR4m lab=LOW}
T {60 k: equal to R3, SM near VDD/2} 640 790 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=NoN model=nmos_slvt l=20n nfin=4 m=20}
C {lab_pin.sym} 1220 -30 0 1 {name=lNoNd lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=lNoNg lab=SA}
C {lab_pin.sym} 1220 30 0 1 {name=lNoNs lab=VREF}
C {lab_pin.sym} 1220 0 0 1 {name=lNoNb lab=VSS}
T {20 x NsD: ~60 uA quiescent, class AB: at preset it feeds C1 through R1 (35 uA at first) with about 9 mV of sag} 1260 -10 0 0 0.15 0.15 {}
C {pfet.sym} 1200 160 0 0 {name=NoP model=pmos_slvt l=20n nfin=4 m=20}
C {lab_pin.sym} 1220 130 0 1 {name=lNoPs lab=VREF}
C {lab_pin.sym} 1180 160 0 0 {name=lNoPg lab=SB}
C {lab_pin.sym} 1220 190 0 1 {name=lNoPd lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=lNoPb lab=VDD}
T {20 x NsP: pulls the filter down at preset} 1260 150 0 0 0.15 0.15 {}
C {pfet.sym} 1200 320 0 0 {name=NrefP model=pmos_lvt l=40n nfin=5 m=1}
C {lab_pin.sym} 1220 290 0 1 {name=lNrefPs lab=VDD}
C {lab_pin.sym} 1180 320 0 0 {name=lNrefPg lab=PG}
C {lab_pin.sym} 1220 350 0 1 {name=lNrefPd lab=X}
C {lab_pin.sym} 1220 320 0 1 {name=lNrefPb lab=VDD}
T {5 fins, L 40 n: 4.8 uA in weak inversion; matches NoutP} 1260 310 0 0 0.15 0.15 {}
C {res.sym} 1200 480 0 0 {name=Rb value=\{73k*rscale\} m=1}
C {lab_pin.sym} 1200 450 0 0 {name=lRbp lab=X}
C {lab_pin.sym} 1200 510 0 0 {name=lRbm lab=VSS}
T {73 k: VDD/2 / 73 k = 4.8 uA; with the mirrors, Icp = 45 uA at code 3} 1240 470 0 0 0.15 0.15 {}
C {pfet.sym} 1200 640 0 0 {name=NoutP model=pmos_lvt l=40n nfin=5 m=1}
C {lab_pin.sym} 1220 610 0 1 {name=lNoutPs lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=lNoutPg lab=PG}
C {lab_pin.sym} 1220 670 0 1 {name=lNoutPd lab=IBIAS}
C {lab_pin.sym} 1220 640 0 1 {name=lNoutPb lab=VDD}
T {5 fins, L 40 n: 1:1 copy, 4.8 uA into IBIAS} 1260 630 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=NtP model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1220 770 0 1 {name=lNtPs lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=lNtPg lab=PG}
C {lab_pin.sym} 1220 830 0 1 {name=lNtPd lab=NT}
C {lab_pin.sym} 1220 800 0 1 {name=lNtPb lab=VDD}
T {2 fins: 2 uA for the amplifier's tail} 1260 790 0 0 0.15 0.15 {}
C {nfet.sym} 1200 960 0 0 {name=NtD model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1220 930 0 1 {name=lNtDd lab=NT}
C {lab_pin.sym} 1180 960 0 0 {name=lNtDg lab=NT}
C {lab_pin.sym} 1220 990 0 1 {name=lNtDs lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=lNtDb lab=VSS}
T {2 fins: diode for the tail, same as NoT} 1260 950 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=NoT model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=lNoTd lab=TO}
C {lab_pin.sym} 1780 0 0 0 {name=lNoTg lab=NT}
C {lab_pin.sym} 1820 30 0 1 {name=lNoTs lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=lNoTb lab=VSS}
T {2 fins: 2 uA tail; the loop needs gain, not speed} 1860 -10 0 0 0.15 0.15 {}
C {nfet.sym} 1800 160 0 0 {name=NoN1 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1820 130 0 1 {name=lNoN1d lab=OD}
C {lab_pin.sym} 1780 160 0 0 {name=lNoN1g lab=X}
C {lab_pin.sym} 1820 190 0 1 {name=lNoN1s lab=TO}
C {lab_pin.sym} 1820 160 0 1 {name=lNoN1b lab=VSS}
T {2 fins, L 40 n: input at X (mirror side), gain ~30} 1860 150 0 0 0.15 0.15 {}
C {nfet.sym} 1800 320 0 0 {name=NoN2 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1820 290 0 1 {name=lNoN2d lab=PG}
C {lab_pin.sym} 1780 320 0 0 {name=lNoN2g lab=VX}
C {lab_pin.sym} 1820 350 0 1 {name=lNoN2s lab=TO}
C {lab_pin.sym} 1820 320 0 1 {name=lNoN2b lab=VSS}
T {2 fins, L 40 n: input at VX, matches NoN1} 1860 310 0 0 0.15 0.15 {}
C {pfet.sym} 1800 480 0 0 {name=NoPD model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1820 450 0 1 {name=lNoPDs lab=VDD}
C {lab_pin.sym} 1780 480 0 0 {name=lNoPDg lab=OD}
C {lab_pin.sym} 1820 510 0 1 {name=lNoPDd lab=OD}
C {lab_pin.sym} 1820 480 0 1 {name=lNoPDb lab=VDD}
T {2 fins: mirror diode, sits near PG's level} 1860 470 0 0 0.15 0.15 {}
C {pfet.sym} 1800 640 0 0 {name=NoPM model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 1820 610 0 1 {name=lNoPMs lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=lNoPMg lab=OD}
C {lab_pin.sym} 1820 670 0 1 {name=lNoPMd lab=PG}
C {lab_pin.sym} 1820 640 0 1 {name=lNoPMb lab=VDD}
T {2 fins: mirror output into PG} 1860 630 0 0 0.15 0.15 {}
C {capa.sym} 1800 800 0 0 {name=Cc value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 1800 770 0 0 {name=lCcp lab=PG}
C {lab_pin.sym} 1800 830 0 0 {name=lCcm lab=VDD}
T {0.5 p to VDD: the loop's dominant pole, far below the pole at X; PG rides on VDD} 1840 790 0 0 0.15 0.15 {}
C {res.sym} 2400 0 0 0 {name=Rsu value=\{1Meg*rscale\} m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=lRsup lab=VDD}
C {lab_pin.sym} 2400 30 0 0 {name=lRsum lab=SU}
T {1 M: 0.7 uA, the start-up sense is a weak pull-up} 2440 -10 0 0 0.15 0.15 {}
C {nfet.sym} 2400 160 0 0 {name=NsuS model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 130 0 1 {name=lNsuSd lab=SU}
C {lab_pin.sym} 2380 160 0 0 {name=lNsuSg lab=X}
C {lab_pin.sym} 2420 190 0 1 {name=lNsuSs lab=VSS}
C {lab_pin.sym} 2420 160 0 1 {name=lNsuSb lab=VSS}
T {1 fin: overcomes Rsu once X passes ~0.25 V, 70 % of its set point} 2460 150 0 0 0.15 0.15 {}
C {nfet.sym} 2400 320 0 0 {name=NsuK model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 290 0 1 {name=lNsuKd lab=PG}
C {lab_pin.sym} 2380 320 0 0 {name=lNsuKg lab=SU}
C {lab_pin.sym} 2420 350 0 1 {name=lNsuKs lab=VSS}
C {lab_pin.sym} 2420 320 0 1 {name=lNsuKb lab=VSS}
T {1 fin rvt: pulls PG and Cc down in ns; pA when SU is low} 2460 310 0 0 0.15 0.15 {}
C {nfet.sym} 2400 480 0 0 {name=NsuE model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 450 0 1 {name=lNsuEd lab=SU}
C {lab_pin.sym} 2380 480 0 0 {name=lNsuEg lab=ENB}
C {lab_pin.sym} 2420 510 0 1 {name=lNsuEs lab=VSS}
C {lab_pin.sym} 2420 480 0 1 {name=lNsuEb lab=VSS}
T {1 fin: no start-up kick while disabled} 2460 470 0 0 0.15 0.15 {}
C {pfet.sym} 2400 640 0 0 {name=NoffPG model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 610 0 1 {name=lNoffPGs lab=VDD}
C {lab_pin.sym} 2380 640 0 0 {name=lNoffPGg lab=EN}
C {lab_pin.sym} 2420 670 0 1 {name=lNoffPGd lab=PG}
C {lab_pin.sym} 2420 640 0 1 {name=lNoffPGb lab=VDD}
T {1 fin: PG high, every copy off, when disabled} 2460 630 0 0 0.15 0.15 {}
C {nfet.sym} 2400 800 0 0 {name=NoffNT model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2420 770 0 1 {name=lNoffNTd lab=NT}
C {lab_pin.sym} 2380 800 0 0 {name=lNoffNTg lab=ENB}
C {lab_pin.sym} 2420 830 0 1 {name=lNoffNTs lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=lNoffNTb lab=VSS}
T {1 fin: tail off when disabled} 2460 790 0 0 0.15 0.15 {}
T {wire loads of the internal nets} 3000 -60 0 0 0.2 0.2 {}
C {wcap.sym} 3000 0 0 0 {name=CW1}
C {lab_pin.sym} 3000 0 0 0 {name=lCW1 lab=ENB}
C {wcap.sym} 3000 60 0 0 {name=CW2}
C {lab_pin.sym} 3000 60 0 0 {name=lCW2 lab=TOP}
C {wcap.sym} 3000 120 0 0 {name=CW3}
C {lab_pin.sym} 3000 120 0 0 {name=lCW3 lab=LOW}
C {wcap.sym} 3000 180 0 0 {name=CW4}
C {lab_pin.sym} 3000 180 0 0 {name=lCW4 lab=VX}
C {wcap.sym} 3000 240 0 0 {name=CW5}
C {lab_pin.sym} 3000 240 0 0 {name=lCW5 lab=SA}
C {wcap.sym} 3000 300 0 0 {name=CW6}
C {lab_pin.sym} 3000 300 0 0 {name=lCW6 lab=SM}
C {wcap.sym} 3000 360 0 0 {name=CW7}
C {lab_pin.sym} 3000 360 0 0 {name=lCW7 lab=SB}
C {wcap.sym} 3000 420 0 0 {name=CW8}
C {lab_pin.sym} 3000 420 0 0 {name=lCW8 lab=X}
C {wcap.sym} 3000 480 0 0 {name=CW9}
C {lab_pin.sym} 3000 480 0 0 {name=lCW9 lab=PG}
C {wcap.sym} 3000 540 0 0 {name=CW10}
C {lab_pin.sym} 3000 540 0 0 {name=lCW10 lab=NT}
C {wcap.sym} 3000 600 0 0 {name=CW11}
C {lab_pin.sym} 3000 600 0 0 {name=lCW11 lab=TO}
C {wcap.sym} 3000 660 0 0 {name=CW12}
C {lab_pin.sym} 3000 660 0 0 {name=lCW12 lab=OD}
C {wcap.sym} 3000 720 0 0 {name=CW13}
C {lab_pin.sym} 3000 720 0 0 {name=lCW13 lab=SU}
