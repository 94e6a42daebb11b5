v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty: duty-cycle sensor of CLKOUT, a first-order charge-balancing loop clocked by REF (CK).
B follows CLK through two equal-ratio inverters and drives R1 into the integrating node X; F, the inverse of the
decision Q, drives R2 into X. A StrongARM comparator compares X with M = VDD/2 from an equal resistor divider at
each rising edge of CK, and an SR latch holds Q for the cycle. With R1 = R2 the charge into X balances only when
the mean of Q equals the duty cycle of B, so the count of ones over a window of REF cycles reads CLK's duty cycle,
ratiometric in VDD. RC = 400 ns: X moves 2.8 to 4.2 mV a REF cycle over 40 to 60 % and its 6 GHz ripple
is under 0.1 mV.
EN low parks the sensor: the transmission gate opens B, the divider's foot opens, the comparator's tail is off
and F is held high and Q low; no path carries static current and only the two input inverters toggle. X and M rise
to VDD, so after EN rises Q is 1 until X has fallen to M (RC/2 ln 3 at 50 %; 265, 333 and 201 ns at 60 % at tt,
ss_hot and ff_cold in duty_start), and M settles to 0.1 mV in 8 of its 40 ns time constants (420 ns at the slow
corner): the readout drops its first window of 512 ns.
CH chops the comparator: while it is high, switches give the pair M where it had X and X where it had M, and give
the latch OM where it had OP and OP where it had OM, so the decision keeps its sense and the comparator's offset
moves X's balance point the other way. The logic holds CH for half of each window, so the offset cancels in the
window's count. CH changes on CK's falling edge and reaches the switches through a 0.3 ns delay, after the
comparator's outputs have reset and well before the next decision.} -600 -760 0 0 0.2 0.2 {}
C {iopin.sym} -500 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -290 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 -260 0 0 {name=p4 lab=CK}
C {ipin.sym} -500 -230 0 0 {name=p5 lab=EN}
C {ipin.sym} -500 -170 0 0 {name=p7 lab=CH}
C {opin.sym} -500 -200 0 0 {name=p6 lab=Q}
T {Enable} -20 -400 0 0 0.3 0.3 {}
C {pfet.sym} 0 -300 0 0 {name=NenP model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -330 0 0 {name=lenPs lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=lenPg lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=lenPd lab=ENB}
C {lab_pin.sym} 20 -300 0 0 {name=lenPb lab=VDD}
T {1 fin: EN is a static control} 60 -320 0 0 0.15 0.15 {}
C {nfet.sym} 0 -150 0 0 {name=NenN model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -180 0 0 {name=lenNd lab=ENB}
C {lab_pin.sym} -20 -150 0 0 {name=lenNg lab=EN}
C {lab_pin.sym} 20 -120 0 0 {name=lenNs lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=lenNb lab=VSS}
T {1 fin: EN is a static control} 60 -170 0 0 0.15 0.15 {}
T {Input: CLK to B} -20 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 100 0 0 {name=Ni1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 70 0 0 {name=li1ps lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=li1pg lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=li1pd lab=C1}
C {lab_pin.sym} 20 100 0 0 {name=li1pb lab=VDD}
T {2 fins: the only load on CLKOUT besides its wire; p = n, as in stage 2 (see Ni2p)} 60 80 0 0 0.15 0.15 {}
C {nfet.sym} 0 250 0 0 {name=Ni1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 220 0 0 {name=li1nd lab=C1}
C {lab_pin.sym} -20 250 0 0 {name=li1ng lab=CLK}
C {lab_pin.sym} 20 280 0 0 {name=li1ns lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=li1nb lab=VSS}
T {2 fins: as Ni1p} 60 230 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=Ni2p model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 370 0 0 {name=li2ps lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=li2pg lab=C1}
C {lab_pin.sym} 20 430 0 0 {name=li2pd lab=C2}
C {lab_pin.sym} 20 400 0 0 {name=li2pb lab=VDD}
T {4 fins: stage 2 has stage 1's p/n ratio, so each CLK edge passes one p and one n pull and the p/n skew of stage 1 is undone at every corner; twice its fins, since its load (the gate and R1) is lighter than stage 1's, for equal delays: B's area duty within 0.2 points of CLK's over 40 to 60 % at tt, ss_hot and ff_cold (duty_input)} 60 380 0 0 0.15 0.15 {}
C {nfet.sym} 0 550 0 0 {name=Ni2n model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 20 520 0 0 {name=li2nd lab=C2}
C {lab_pin.sym} -20 550 0 0 {name=li2ng lab=C1}
C {lab_pin.sym} 20 580 0 0 {name=li2ns lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=li2nb lab=VSS}
T {4 fins: as Ni2p} 60 530 0 0 0.15 0.15 {}
C {pfet.sym} 0 700 0 0 {name=NtP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 670 0 0 {name=ltPs lab=C2}
C {lab_pin.sym} -20 700 0 0 {name=ltPg lab=ENB}
C {lab_pin.sym} 20 730 0 0 {name=ltPd lab=B}
C {lab_pin.sym} 20 700 0 0 {name=ltPb lab=VDD}
T {2 fins: transmission gate, a few k in series with R1's 1 M; opens B when parked} 60 680 0 0 0.15 0.15 {}
C {nfet.sym} 0 850 0 0 {name=NtN model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 20 820 0 0 {name=ltNd lab=B}
C {lab_pin.sym} -20 850 0 0 {name=ltNg lab=EN}
C {lab_pin.sym} 20 880 0 0 {name=ltNs lab=C2}
C {lab_pin.sym} 20 850 0 0 {name=ltNb lab=VSS}
T {2 fins: as NtP} 60 830 0 0 0.15 0.15 {}
T {Integrator} -20 1000 0 0 0.3 0.3 {}
C {res.sym} 0 1100 0 0 {name=R1 value=\{1meg*rscale\} m=1}
C {lab_pin.sym} 0 1070 0 0 {name=lR1p lab=B}
C {lab_pin.sym} 0 1130 0 0 {name=lR1m lab=X}
T {1 M: the drivers' few k, and their difference between high and low, stay under 0.1 % of it} 40 1090 0 0 0.15 0.15 {}
C {res.sym} 0 1250 0 0 {name=R2 value=\{1meg*rscale\} m=1}
C {lab_pin.sym} 0 1220 0 0 {name=lR2p lab=F}
C {lab_pin.sym} 0 1280 0 0 {name=lR2m lab=X}
T {1 M: equal to R1, so the mean of Q equals B's duty cycle} 40 1240 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=CX value=\{400f*cscale\} m=1}
C {lab_pin.sym} 0 1370 0 0 {name=lCXp lab=X}
C {lab_pin.sym} 0 1430 0 0 {name=lCXm lab=VSS}
T {400 f: RC 400 ns; X moves at most 4.2 mV a REF cycle, so the loop's leak (currents set by X) errs under 0.4 points} 40 1390 0 0 0.15 0.15 {}
T {Midpoint M = VDD/2} 1380 -400 0 0 0.3 0.3 {}
C {pfet.sym} 1400 -300 0 0 {name=NdP model=pmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 1420 -330 0 0 {name=ldPs lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=ldPg lab=VSS}
C {lab_pin.sym} 1420 -270 0 0 {name=ldPd lab=DT}
C {lab_pin.sym} 1420 -300 0 0 {name=ldPb lab=VDD}
T {16 fins, always on: matches NdN's few hundred ohms against 200 k, so that M sits within 0.05 mV of VDD/2 (duty_start); while parked the divider rests at VDD} 1460 -320 0 0 0.15 0.15 {}
C {res.sym} 1420 -150 0 0 {name=Rd1 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 1420 -180 0 0 {name=lRd1p lab=DT}
C {lab_pin.sym} 1420 -120 0 0 {name=lRd1m lab=M}
T {200 k: 1.75 uA while on} 1460 -160 0 0 0.15 0.15 {}
C {res.sym} 1420 0 0 0 {name=Rd2 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=lRd2p lab=M}
C {lab_pin.sym} 1420 30 0 0 {name=lRd2m lab=DB}
T {200 k: equal to Rd1} 1460 -10 0 0 0.15 0.15 {}
C {nfet.sym} 1400 150 0 0 {name=NdN model=nmos_rvt l=20n nfin=4 m=3}
C {lab_pin.sym} 1420 120 0 0 {name=ldNd lab=DB}
C {lab_pin.sym} 1380 150 0 0 {name=ldNg lab=EN}
C {lab_pin.sym} 1420 180 0 0 {name=ldNs lab=VSS}
C {lab_pin.sym} 1420 150 0 0 {name=ldNb lab=VSS}
T {12 fins: switch of the divider's foot; opens the divider while parked} 1460 130 0 0 0.15 0.15 {}
C {capa.sym} 1420 300 0 0 {name=CM value=\{400f*cscale\} m=1}
C {lab_pin.sym} 1420 270 0 0 {name=lCMp lab=M}
C {lab_pin.sym} 1420 330 0 0 {name=lCMm lab=VSS}
T {400 f: equal to CX, so the comparator's kick moves M as it moves X; settles in 8 time constants of 40 ns after EN rises} 1460 290 0 0 0.15 0.15 {}
T {StrongARM comparator: GP against GM on CK's rising edge} 1380 500 0 0 0.3 0.3 {}
C {nfet.sym} 1400 600 0 0 {name=Nten model=nmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 1420 570 0 0 {name=ltend lab=TE}
C {lab_pin.sym} 1380 600 0 0 {name=lteng lab=EN}
C {lab_pin.sym} 1420 630 0 0 {name=ltens lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=ltenb lab=VSS}
T {16 fins: the tail's enable; larger than the tail so that it does not slow it} 1460 580 0 0 0.15 0.15 {}
C {nfet.sym} 1400 750 0 0 {name=Ntail model=nmos_rvt l=20n nfin=4 m=2}
C {lab_pin.sym} 1420 720 0 0 {name=ltaild lab=T}
C {lab_pin.sym} 1380 750 0 0 {name=ltailg lab=CK}
C {lab_pin.sym} 1420 780 0 0 {name=ltails lab=TE}
C {lab_pin.sym} 1420 750 0 0 {name=ltailb lab=VSS}
T {8 fins: tail; the pair decides within 0.1 ns at a few mV} 1460 730 0 0 0.15 0.15 {}
C {nfet.sym} 1400 900 0 0 {name=NinX model=nmos_rvt l=20n nfin=4 m=2}
C {lab_pin.sym} 1420 870 0 0 {name=linXd lab=DP}
C {lab_pin.sym} 1380 900 0 0 {name=linXg lab=GP}
C {lab_pin.sym} 1420 930 0 0 {name=linXs lab=T}
C {lab_pin.sym} 1420 900 0 0 {name=linXb lab=VSS}
T {8 fins: input pair; GP higher pulls OP low first; GP is X while CH is low} 1460 880 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1050 0 0 {name=NinM model=nmos_rvt l=20n nfin=4 m=2}
C {lab_pin.sym} 1420 1020 0 0 {name=linMd lab=DM}
C {lab_pin.sym} 1380 1050 0 0 {name=linMg lab=GM}
C {lab_pin.sym} 1420 1080 0 0 {name=linMs lab=T}
C {lab_pin.sym} 1420 1050 0 0 {name=linMb lab=VSS}
T {8 fins: as NinX} 1460 1030 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1200 0 0 {name=NlnP model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1420 1170 0 0 {name=llnPd lab=OP}
C {lab_pin.sym} 1380 1200 0 0 {name=llnPg lab=OM}
C {lab_pin.sym} 1420 1230 0 0 {name=llnPs lab=DP}
C {lab_pin.sym} 1420 1200 0 0 {name=llnPb lab=VSS}
T {2 fins: cross-coupled pair of the latch} 1460 1180 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1350 0 0 {name=NlnM model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1420 1320 0 0 {name=llnMd lab=OM}
C {lab_pin.sym} 1380 1350 0 0 {name=llnMg lab=OP}
C {lab_pin.sym} 1420 1380 0 0 {name=llnMs lab=DM}
C {lab_pin.sym} 1420 1350 0 0 {name=llnMb lab=VSS}
T {2 fins: as NlnP} 1460 1330 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1500 0 0 {name=NlpP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1420 1470 0 0 {name=llpPs lab=VDD}
C {lab_pin.sym} 1380 1500 0 0 {name=llpPg lab=OM}
C {lab_pin.sym} 1420 1530 0 0 {name=llpPd lab=OP}
C {lab_pin.sym} 1420 1500 0 0 {name=llpPb lab=VDD}
T {2 fins: cross-coupled pair, restores the losing side} 1460 1480 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1650 0 0 {name=NlpM model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1420 1620 0 0 {name=llpMs lab=VDD}
C {lab_pin.sym} 1380 1650 0 0 {name=llpMg lab=OP}
C {lab_pin.sym} 1420 1680 0 0 {name=llpMd lab=OM}
C {lab_pin.sym} 1420 1650 0 0 {name=llpMb lab=VDD}
T {2 fins: as NlpP} 1460 1630 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1800 0 0 {name=NrOP model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1420 1770 0 0 {name=lrOPs lab=VDD}
C {lab_pin.sym} 1380 1800 0 0 {name=lrOPg lab=CK}
C {lab_pin.sym} 1420 1830 0 0 {name=lrOPd lab=OP}
C {lab_pin.sym} 1420 1800 0 0 {name=lrOPb lab=VDD}
T {1 fin: reset while CK is low, 2 ns} 1460 1780 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1950 0 0 {name=NrOM model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1420 1920 0 0 {name=lrOMs lab=VDD}
C {lab_pin.sym} 1380 1950 0 0 {name=lrOMg lab=CK}
C {lab_pin.sym} 1420 1980 0 0 {name=lrOMd lab=OM}
C {lab_pin.sym} 1420 1950 0 0 {name=lrOMb lab=VDD}
T {1 fin: as NrOP} 1460 1930 0 0 0.15 0.15 {}
C {pfet.sym} 1400 2100 0 0 {name=NrDP model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1420 2070 0 0 {name=lrDPs lab=VDD}
C {lab_pin.sym} 1380 2100 0 0 {name=lrDPg lab=CK}
C {lab_pin.sym} 1420 2130 0 0 {name=lrDPd lab=DP}
C {lab_pin.sym} 1420 2100 0 0 {name=lrDPb lab=VDD}
T {1 fin: resets the pair's drains, so no decision is remembered} 1460 2080 0 0 0.15 0.15 {}
C {pfet.sym} 1400 2250 0 0 {name=NrDM model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1420 2220 0 0 {name=lrDMs lab=VDD}
C {lab_pin.sym} 1380 2250 0 0 {name=lrDMg lab=CK}
C {lab_pin.sym} 1420 2280 0 0 {name=lrDMd lab=DM}
C {lab_pin.sym} 1420 2250 0 0 {name=lrDMb lab=VDD}
T {1 fin: as NrDP} 1460 2230 0 0 0.15 0.15 {}
T {SR latch, F and Q} 2780 -400 0 0 0.3 0.3 {}
T {QI = NAND(SP, QB), QB = NAND(SM, QI): SP low sets, SM low resets, both high (reset phase) holds} 2780 -370 0 0 0.2 0.2 {}
C {pfet.sym} 2800 -300 0 0 {name=Nq1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 -330 0 0 {name=lq1ps lab=VDD}
C {lab_pin.sym} 2780 -300 0 0 {name=lq1pg lab=SP}
C {lab_pin.sym} 2820 -270 0 0 {name=lq1pd lab=QI}
C {lab_pin.sym} 2820 -300 0 0 {name=lq1pb lab=VDD}
T {1 fin: latch gate, sets QI} 2860 -320 0 0 0.15 0.15 {}
C {pfet.sym} 2800 -150 0 0 {name=Nq2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 -180 0 0 {name=lq2ps lab=VDD}
C {lab_pin.sym} 2780 -150 0 0 {name=lq2pg lab=QB}
C {lab_pin.sym} 2820 -120 0 0 {name=lq2pd lab=QI}
C {lab_pin.sym} 2820 -150 0 0 {name=lq2pb lab=VDD}
T {1 fin: latch hold} 2860 -170 0 0 0.15 0.15 {}
C {nfet.sym} 2800 0 0 0 {name=Nq1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 -30 0 0 {name=lq1nd lab=QI}
C {lab_pin.sym} 2780 0 0 0 {name=lq1ng lab=SP}
C {lab_pin.sym} 2820 30 0 0 {name=lq1ns lab=QS}
C {lab_pin.sym} 2820 0 0 0 {name=lq1nb lab=VSS}
T {2 fins: series pair, twice the p device} 2860 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2800 150 0 0 {name=Nq2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 120 0 0 {name=lq2nd lab=QS}
C {lab_pin.sym} 2780 150 0 0 {name=lq2ng lab=QB}
C {lab_pin.sym} 2820 180 0 0 {name=lq2ns lab=VSS}
C {lab_pin.sym} 2820 150 0 0 {name=lq2nb lab=VSS}
T {2 fins: as Nq1n} 2860 130 0 0 0.15 0.15 {}
C {pfet.sym} 2800 300 0 0 {name=Nr1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 270 0 0 {name=lr1ps lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=lr1pg lab=SM}
C {lab_pin.sym} 2820 330 0 0 {name=lr1pd lab=QB}
C {lab_pin.sym} 2820 300 0 0 {name=lr1pb lab=VDD}
T {1 fin: latch gate, sets QB} 2860 280 0 0 0.15 0.15 {}
C {pfet.sym} 2800 450 0 0 {name=Nr2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 420 0 0 {name=lr2ps lab=VDD}
C {lab_pin.sym} 2780 450 0 0 {name=lr2pg lab=QI}
C {lab_pin.sym} 2820 480 0 0 {name=lr2pd lab=QB}
C {lab_pin.sym} 2820 450 0 0 {name=lr2pb lab=VDD}
T {1 fin: latch hold} 2860 430 0 0 0.15 0.15 {}
C {nfet.sym} 2800 600 0 0 {name=Nr1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 570 0 0 {name=lr1nd lab=QB}
C {lab_pin.sym} 2780 600 0 0 {name=lr1ng lab=SM}
C {lab_pin.sym} 2820 630 0 0 {name=lr1ns lab=RS}
C {lab_pin.sym} 2820 600 0 0 {name=lr1nb lab=VSS}
T {2 fins: series pair, twice the p device} 2860 580 0 0 0.15 0.15 {}
C {nfet.sym} 2800 750 0 0 {name=Nr2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 720 0 0 {name=lr2nd lab=RS}
C {lab_pin.sym} 2780 750 0 0 {name=lr2ng lab=QI}
C {lab_pin.sym} 2820 780 0 0 {name=lr2ns lab=VSS}
C {lab_pin.sym} 2820 750 0 0 {name=lr2nb lab=VSS}
T {2 fins: as Nr1n} 2860 730 0 0 0.15 0.15 {}
C {pfet.sym} 2800 900 0 0 {name=Nf1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 870 0 0 {name=lf1ps lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=lf1pg lab=QI}
C {lab_pin.sym} 2820 930 0 0 {name=lf1pd lab=F}
C {lab_pin.sym} 2820 900 0 0 {name=lf1pb lab=VDD}
T {2 fins: F = NAND(QI, EN), the feedback driver into R2; high while parked} 2860 880 0 0 0.15 0.15 {}
C {pfet.sym} 2800 1050 0 0 {name=Nf2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2820 1020 0 0 {name=lf2ps lab=VDD}
C {lab_pin.sym} 2780 1050 0 0 {name=lf2pg lab=EN}
C {lab_pin.sym} 2820 1080 0 0 {name=lf2pd lab=F}
C {lab_pin.sym} 2820 1050 0 0 {name=lf2pb lab=VDD}
T {1 fin: holds F high while parked} 2860 1030 0 0 0.15 0.15 {}
C {nfet.sym} 2800 1200 0 0 {name=Nf1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 1170 0 0 {name=lf1nd lab=F}
C {lab_pin.sym} 2780 1200 0 0 {name=lf1ng lab=QI}
C {lab_pin.sym} 2820 1230 0 0 {name=lf1ns lab=FS}
C {lab_pin.sym} 2820 1200 0 0 {name=lf1nb lab=VSS}
T {2 fins: series pair; its few k against R2's 1 M} 2860 1180 0 0 0.15 0.15 {}
C {nfet.sym} 2800 1350 0 0 {name=Nf2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 1320 0 0 {name=lf2nd lab=FS}
C {lab_pin.sym} 2780 1350 0 0 {name=lf2ng lab=EN}
C {lab_pin.sym} 2820 1380 0 0 {name=lf2ns lab=VSS}
C {lab_pin.sym} 2820 1350 0 0 {name=lf2nb lab=VSS}
T {2 fins: as Nf1n} 2860 1330 0 0 0.15 0.15 {}
C {pfet.sym} 2800 1500 0 0 {name=NoP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 1470 0 0 {name=loPs lab=VDD}
C {lab_pin.sym} 2780 1500 0 0 {name=loPg lab=F}
C {lab_pin.sym} 2820 1530 0 0 {name=loPd lab=Q}
C {lab_pin.sym} 2820 1500 0 0 {name=loPb lab=VDD}
T {2 fins: Q = NOT F drives the logic's input and 2 fF of wire; low while parked} 2860 1480 0 0 0.15 0.15 {}
C {nfet.sym} 2800 1650 0 0 {name=NoN model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2820 1620 0 0 {name=loNd lab=Q}
C {lab_pin.sym} 2780 1650 0 0 {name=loNg lab=F}
C {lab_pin.sym} 2820 1680 0 0 {name=loNs lab=VSS}
C {lab_pin.sym} 2820 1650 0 0 {name=loNb lab=VSS}
T {2 fins: as NoP} 2860 1630 0 0 0.15 0.15 {}
T {Chopper} 4180 -400 0 0 0.3 0.3 {}
C {res.sym} 4200 -300 0 0 {name=Rch value=\{100k*rscale\} m=1}
C {lab_pin.sym} 4200 -330 0 0 {name=lRchp lab=CH}
C {lab_pin.sym} 4200 -270 0 0 {name=lRchm lab=CHR}
T {100 k: with Cch, 0.3 ns from CH's edge to the switches, after OP and OM have reset} 4240 -320 0 0 0.15 0.15 {}
C {capa.sym} 4200 -150 0 0 {name=Cch value=\{4f*cscale\} m=1}
C {lab_pin.sym} 4200 -180 0 0 {name=lCchp lab=CHR}
C {lab_pin.sym} 4200 -120 0 0 {name=lCchm lab=VSS}
T {4 f: RC 0.4 ns; the delay stays under 1 ns of the 2 ns before the next decision at every corner} 4240 -170 0 0 0.15 0.15 {}
C {pfet.sym} 4200 0 0 0 {name=Nc1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 -30 0 0 {name=lc1ps lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=lc1pg lab=CHR}
C {lab_pin.sym} 4220 30 0 0 {name=lc1pd lab=CHB}
C {lab_pin.sym} 4220 0 0 0 {name=lc1pb lab=VDD}
T {1 fin: CH is a static control; squares the delayed edge} 4260 -20 0 0 0.15 0.15 {}
C {nfet.sym} 4200 150 0 0 {name=Nc1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 120 0 0 {name=lc1nd lab=CHB}
C {lab_pin.sym} 4180 150 0 0 {name=lc1ng lab=CHR}
C {lab_pin.sym} 4220 180 0 0 {name=lc1ns lab=VSS}
C {lab_pin.sym} 4220 150 0 0 {name=lc1nb lab=VSS}
T {1 fin: as Nc1p} 4260 130 0 0 0.15 0.15 {}
C {pfet.sym} 4200 300 0 0 {name=Nc2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 270 0 0 {name=lc2ps lab=VDD}
C {lab_pin.sym} 4180 300 0 0 {name=lc2pg lab=CHB}
C {lab_pin.sym} 4220 330 0 0 {name=lc2pd lab=CHD}
C {lab_pin.sym} 4220 300 0 0 {name=lc2pb lab=VDD}
T {1 fin: CHD, the delayed CH, for the switches} 4260 280 0 0 0.15 0.15 {}
C {nfet.sym} 4200 450 0 0 {name=Nc2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 420 0 0 {name=lc2nd lab=CHD}
C {lab_pin.sym} 4180 450 0 0 {name=lc2ng lab=CHB}
C {lab_pin.sym} 4220 480 0 0 {name=lc2ns lab=VSS}
C {lab_pin.sym} 4220 450 0 0 {name=lc2nb lab=VSS}
T {1 fin: as Nc2p} 4260 430 0 0 0.15 0.15 {}
C {nfet.sym} 4200 600 0 0 {name=NgXn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 570 0 0 {name=lgxnd lab=GP}
C {lab_pin.sym} 4180 600 0 0 {name=lgxng lab=CHB}
C {lab_pin.sym} 4220 630 0 0 {name=lgxns lab=X}
C {lab_pin.sym} 4220 600 0 0 {name=lgxnb lab=VSS}
T {2 fins: X to GP while CH is low; a few k against the pair's gate, so the kick settles in picoseconds} 4260 580 0 0 0.15 0.15 {}
C {pfet.sym} 4200 750 0 0 {name=NgXp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 720 0 0 {name=lgxps lab=X}
C {lab_pin.sym} 4180 750 0 0 {name=lgxpg lab=CHD}
C {lab_pin.sym} 4220 780 0 0 {name=lgxpd lab=GP}
C {lab_pin.sym} 4220 750 0 0 {name=lgxpb lab=VDD}
T {2 fins: p half of the same switch} 4260 730 0 0 0.15 0.15 {}
C {nfet.sym} 4200 900 0 0 {name=NgMn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 870 0 0 {name=lgmnd lab=GM}
C {lab_pin.sym} 4180 900 0 0 {name=lgmng lab=CHB}
C {lab_pin.sym} 4220 930 0 0 {name=lgmns lab=M}
C {lab_pin.sym} 4220 900 0 0 {name=lgmnb lab=VSS}
T {2 fins: M to GM while CH is low; as NgXn} 4260 880 0 0 0.15 0.15 {}
C {pfet.sym} 4200 1050 0 0 {name=NgMp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 1020 0 0 {name=lgmps lab=M}
C {lab_pin.sym} 4180 1050 0 0 {name=lgmpg lab=CHD}
C {lab_pin.sym} 4220 1080 0 0 {name=lgmpd lab=GM}
C {lab_pin.sym} 4220 1050 0 0 {name=lgmpb lab=VDD}
T {2 fins: as NgXp} 4260 1030 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1200 0 0 {name=NsXn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 1170 0 0 {name=lsxnd lab=GM}
C {lab_pin.sym} 4180 1200 0 0 {name=lsxng lab=CHD}
C {lab_pin.sym} 4220 1230 0 0 {name=lsxns lab=X}
C {lab_pin.sym} 4220 1200 0 0 {name=lsxnb lab=VSS}
T {2 fins: X to GM while CH is high; the same size, so each gate sees one switch either way} 4260 1180 0 0 0.15 0.15 {}
C {pfet.sym} 4200 1350 0 0 {name=NsXp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 1320 0 0 {name=lsxps lab=X}
C {lab_pin.sym} 4180 1350 0 0 {name=lsxpg lab=CHB}
C {lab_pin.sym} 4220 1380 0 0 {name=lsxpd lab=GM}
C {lab_pin.sym} 4220 1350 0 0 {name=lsxpb lab=VDD}
T {2 fins: as NgXp} 4260 1330 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1500 0 0 {name=NsMn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 1470 0 0 {name=lsmnd lab=GP}
C {lab_pin.sym} 4180 1500 0 0 {name=lsmng lab=CHD}
C {lab_pin.sym} 4220 1530 0 0 {name=lsmns lab=M}
C {lab_pin.sym} 4220 1500 0 0 {name=lsmnb lab=VSS}
T {2 fins: M to GP while CH is high; as NsXn} 4260 1480 0 0 0.15 0.15 {}
C {pfet.sym} 4200 1650 0 0 {name=NsMp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 4220 1620 0 0 {name=lsmps lab=M}
C {lab_pin.sym} 4180 1650 0 0 {name=lsmpg lab=CHB}
C {lab_pin.sym} 4220 1680 0 0 {name=lsmpd lab=GP}
C {lab_pin.sym} 4220 1650 0 0 {name=lsmpb lab=VDD}
T {2 fins: as NgXp} 4260 1630 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1800 0 0 {name=NoPn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1770 0 0 {name=lopnd lab=SP}
C {lab_pin.sym} 4180 1800 0 0 {name=lopng lab=CHB}
C {lab_pin.sym} 4220 1830 0 0 {name=lopns lab=OP}
C {lab_pin.sym} 4220 1800 0 0 {name=lopnb lab=VSS}
T {1 fin: OP to SP while CH is low; drives 3 fins of latch gate} 4260 1780 0 0 0.15 0.15 {}
C {pfet.sym} 4200 1950 0 0 {name=NoPp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1920 0 0 {name=lopps lab=OP}
C {lab_pin.sym} 4180 1950 0 0 {name=loppg lab=CHD}
C {lab_pin.sym} 4220 1980 0 0 {name=loppd lab=SP}
C {lab_pin.sym} 4220 1950 0 0 {name=loppb lab=VDD}
T {1 fin: p half, passes the reset's high level} 4260 1930 0 0 0.15 0.15 {}
C {nfet.sym} 4200 2100 0 0 {name=NoMn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 2070 0 0 {name=lomnd lab=SM}
C {lab_pin.sym} 4180 2100 0 0 {name=lomng lab=CHB}
C {lab_pin.sym} 4220 2130 0 0 {name=lomns lab=OM}
C {lab_pin.sym} 4220 2100 0 0 {name=lomnb lab=VSS}
T {1 fin: OM to SM while CH is low; as NoPn} 4260 2080 0 0 0.15 0.15 {}
C {pfet.sym} 4200 2250 0 0 {name=NoMp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 2220 0 0 {name=lomps lab=OM}
C {lab_pin.sym} 4180 2250 0 0 {name=lompg lab=CHD}
C {lab_pin.sym} 4220 2280 0 0 {name=lompd lab=SM}
C {lab_pin.sym} 4220 2250 0 0 {name=lompb lab=VDD}
T {1 fin: as NoPp} 4260 2230 0 0 0.15 0.15 {}
C {nfet.sym} 4200 2400 0 0 {name=NxPn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 2370 0 0 {name=lxpnd lab=SM}
C {lab_pin.sym} 4180 2400 0 0 {name=lxpng lab=CHD}
C {lab_pin.sym} 4220 2430 0 0 {name=lxpns lab=OP}
C {lab_pin.sym} 4220 2400 0 0 {name=lxpnb lab=VSS}
T {1 fin: OP to SM while CH is high; OP and OM each load two equal switches} 4260 2380 0 0 0.15 0.15 {}
C {pfet.sym} 4200 2550 0 0 {name=NxPp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 2520 0 0 {name=lxpps lab=OP}
C {lab_pin.sym} 4180 2550 0 0 {name=lxppg lab=CHB}
C {lab_pin.sym} 4220 2580 0 0 {name=lxppd lab=SM}
C {lab_pin.sym} 4220 2550 0 0 {name=lxppb lab=VDD}
T {1 fin: as NoPp} 4260 2530 0 0 0.15 0.15 {}
C {nfet.sym} 4200 2700 0 0 {name=NxMn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 2670 0 0 {name=lxmnd lab=SP}
C {lab_pin.sym} 4180 2700 0 0 {name=lxmng lab=CHD}
C {lab_pin.sym} 4220 2730 0 0 {name=lxmns lab=OM}
C {lab_pin.sym} 4220 2700 0 0 {name=lxmnb lab=VSS}
T {1 fin: OM to SP while CH is high; as NxPn} 4260 2680 0 0 0.15 0.15 {}
C {pfet.sym} 4200 2850 0 0 {name=NxMp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 2820 0 0 {name=lxmps lab=OM}
C {lab_pin.sym} 4180 2850 0 0 {name=lxmpg lab=CHB}
C {lab_pin.sym} 4220 2880 0 0 {name=lxmpd lab=SP}
C {lab_pin.sym} 4220 2850 0 0 {name=lxmpb lab=VDD}
T {1 fin: as NoPp} 4260 2830 0 0 0.15 0.15 {}
T {Wire loads on every internal net} -520 1940 0 0 0.3 0.3 {}
C {wcap.sym} -500 2000 0 0 {name=CW1}
C {lab_pin.sym} -500 2000 0 0 {name=lw1 lab=ENB}
C {wcap.sym} -380 2000 0 0 {name=CW2}
C {lab_pin.sym} -380 2000 0 0 {name=lw2 lab=C1}
C {wcap.sym} -260 2000 0 0 {name=CW3}
C {lab_pin.sym} -260 2000 0 0 {name=lw3 lab=C2}
C {wcap.sym} -140 2000 0 0 {name=CW4}
C {lab_pin.sym} -140 2000 0 0 {name=lw4 lab=B}
C {wcap.sym} -20 2000 0 0 {name=CW5}
C {lab_pin.sym} -20 2000 0 0 {name=lw5 lab=X}
C {wcap.sym} 100 2000 0 0 {name=CW6}
C {lab_pin.sym} 100 2000 0 0 {name=lw6 lab=F}
C {wcap.sym} 220 2000 0 0 {name=CW7}
C {lab_pin.sym} 220 2000 0 0 {name=lw7 lab=DT}
C {wcap.sym} 340 2000 0 0 {name=CW8}
C {lab_pin.sym} 340 2000 0 0 {name=lw8 lab=DB}
C {wcap.sym} 460 2000 0 0 {name=CW9}
C {lab_pin.sym} 460 2000 0 0 {name=lw9 lab=M}
C {wcap.sym} 580 2000 0 0 {name=CW10}
C {lab_pin.sym} 580 2000 0 0 {name=lw10 lab=TE}
C {wcap.sym} -500 2060 0 0 {name=CW11}
C {lab_pin.sym} -500 2060 0 0 {name=lw11 lab=T}
C {wcap.sym} -380 2060 0 0 {name=CW12}
C {lab_pin.sym} -380 2060 0 0 {name=lw12 lab=DP}
C {wcap.sym} -260 2060 0 0 {name=CW13}
C {lab_pin.sym} -260 2060 0 0 {name=lw13 lab=DM}
C {wcap.sym} -140 2060 0 0 {name=CW14}
C {lab_pin.sym} -140 2060 0 0 {name=lw14 lab=OP}
C {wcap.sym} -20 2060 0 0 {name=CW15}
C {lab_pin.sym} -20 2060 0 0 {name=lw15 lab=OM}
C {wcap.sym} 100 2060 0 0 {name=CW16}
C {lab_pin.sym} 100 2060 0 0 {name=lw16 lab=QI}
C {wcap.sym} 220 2060 0 0 {name=CW17}
C {lab_pin.sym} 220 2060 0 0 {name=lw17 lab=QB}
C {wcap.sym} 340 2060 0 0 {name=CW18}
C {lab_pin.sym} 340 2060 0 0 {name=lw18 lab=QS}
C {wcap.sym} 460 2060 0 0 {name=CW19}
C {lab_pin.sym} 460 2060 0 0 {name=lw19 lab=RS}
C {wcap.sym} 580 2060 0 0 {name=CW20}
C {lab_pin.sym} 580 2060 0 0 {name=lw20 lab=FS}
C {wcap.sym} -500 2120 0 0 {name=CW21}
C {lab_pin.sym} -500 2120 0 0 {name=lw21 lab=GP}
C {wcap.sym} -380 2120 0 0 {name=CW22}
C {lab_pin.sym} -380 2120 0 0 {name=lw22 lab=GM}
C {wcap.sym} -260 2120 0 0 {name=CW23}
C {lab_pin.sym} -260 2120 0 0 {name=lw23 lab=SP}
C {wcap.sym} -140 2120 0 0 {name=CW24}
C {lab_pin.sym} -140 2120 0 0 {name=lw24 lab=SM}
C {wcap.sym} -20 2120 0 0 {name=CW25}
C {lab_pin.sym} -20 2120 0 0 {name=lw25 lab=CHR}
C {wcap.sym} 100 2120 0 0 {name=CW26}
C {lab_pin.sym} 100 2120 0 0 {name=lw26 lab=CHB}
C {wcap.sym} 220 2120 0 0 {name=CW27}
C {lab_pin.sym} 220 2120 0 0 {name=lw27 lab=CHD}
