v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steered charge pump with a replica amplifier and a dump-node follower.} -600 -420 0 0 0.3 0.3 {}
T {The source NsrcP and the sink NsnkN.. carry their current all the time; UP steers the source from DUMP to VCTRL, DN steers the sink. FREEZE steers both to DUMP.} -600 -385 0 0 0.2 0.2 {}
T {Follower (NfN.., NfP..): rail-to-rail unity buffer, holds DUMP at VCTRL so that SP and SN do not move when the current is steered.} -600 -360 0 0 0.2 0.2 {}
T {Replica (NrsrcP.., one fifth): its node REP is held at VCTRL by the amplifier (NaN.., NaP..), which sets the source's gate VBP so that up equals down at the present VCTRL.} -600 -335 0 0 0.2 0.2 {}
T {Current: IBIAS (4.8 uA) into a diode of 14-code fins; the sink has 5 x (14+2 code) fins: Icp = 5 IBIAS x (14+2 code)/(14-code), the law 25 uA x 4^(code/7) within 1 %.} -600 -310 0 0 0.2 0.2 {}
T {PRESET: NprN and NprP tie VCTRL to VREF. Steering gates are make-before-break: a switch turns on fast and off slowly.} -600 -285 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=UP}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=UPB}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=DN}
C {ipin.sym} -600 0 0 0 {name=p6 lab=DNB}
C {ipin.sym} -600 40 0 0 {name=p7 lab=FREEZE}
C {ipin.sym} -600 80 0 0 {name=p8 lab=PRESET}
C {ipin.sym} -600 120 0 0 {name=p9 lab=ICP0}
C {ipin.sym} -600 160 0 0 {name=p10 lab=ICP1}
C {ipin.sym} -600 200 0 0 {name=p11 lab=ICP2}
C {iopin.sym} -600 240 0 0 {name=p12 lab=IBIAS}
C {ipin.sym} -600 280 0 0 {name=p13 lab=VREF}
C {iopin.sym} -600 320 0 0 {name=p14 lab=VCTRL}
T {control inverters} 0 -80 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NiF2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=lNiF2s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lNiF2g lab=FREEZE}
C {lab_pin.sym} 20 30 0 1 {name=lNiF2d lab=FZB}
C {lab_pin.sym} 20 0 0 1 {name=lNiF2b lab=VDD}
T {1 fin: FREEZE is a static mode control} 60 -10 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=NiF1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 130 0 1 {name=lNiF1d lab=FZB}
C {lab_pin.sym} -20 160 0 0 {name=lNiF1g lab=FREEZE}
C {lab_pin.sym} 20 190 0 1 {name=lNiF1s lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=lNiF1b lab=VSS}
T {1 fin: FREEZE is a static mode control} 60 150 0 0 0.15 0.15 {}
C {pfet.sym} 0 320 0 0 {name=NiP2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=lNiP2s lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=lNiP2g lab=PRESET}
C {lab_pin.sym} 20 350 0 1 {name=lNiP2d lab=PRB}
C {lab_pin.sym} 20 320 0 1 {name=lNiP2b lab=VDD}
T {1 fin: PRESET changes once a search; drives NprP's gate} 60 310 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=NiP1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 450 0 1 {name=lNiP1d lab=PRB}
C {lab_pin.sym} -20 480 0 0 {name=lNiP1g lab=PRESET}
C {lab_pin.sym} 20 510 0 1 {name=lNiP1s lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=lNiP1b lab=VSS}
T {1 fin: as NiP2} 60 470 0 0 0.15 0.15 {}
C {pfet.sym} 0 640 0 0 {name=Ni0b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 610 0 1 {name=lNi0bs lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=lNi0bg lab=ICP0}
C {lab_pin.sym} 20 670 0 1 {name=lNi0bd lab=B0}
C {lab_pin.sym} 20 640 0 1 {name=lNi0bb lab=VDD}
T {1 fin: code bits are static} 60 630 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Ni0a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 770 0 1 {name=lNi0ad lab=B0}
C {lab_pin.sym} -20 800 0 0 {name=lNi0ag lab=ICP0}
C {lab_pin.sym} 20 830 0 1 {name=lNi0as lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=lNi0ab lab=VSS}
T {1 fin: code bits are static} 60 790 0 0 0.15 0.15 {}
C {pfet.sym} 0 960 0 0 {name=Ni1b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 930 0 1 {name=lNi1bs lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=lNi1bg lab=ICP1}
C {lab_pin.sym} 20 990 0 1 {name=lNi1bd lab=B1}
C {lab_pin.sym} 20 960 0 1 {name=lNi1bb lab=VDD}
T {1 fin: code bits are static} 60 950 0 0 0.15 0.15 {}
C {nfet.sym} 0 1120 0 0 {name=Ni1a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1090 0 1 {name=lNi1ad lab=B1}
C {lab_pin.sym} -20 1120 0 0 {name=lNi1ag lab=ICP1}
C {lab_pin.sym} 20 1150 0 1 {name=lNi1as lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=lNi1ab lab=VSS}
T {1 fin: code bits are static} 60 1110 0 0 0.15 0.15 {}
C {pfet.sym} 0 1280 0 0 {name=Ni2b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1250 0 1 {name=lNi2bs lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=lNi2bg lab=ICP2}
C {lab_pin.sym} 20 1310 0 1 {name=lNi2bd lab=B2}
C {lab_pin.sym} 20 1280 0 1 {name=lNi2bb lab=VDD}
T {1 fin: code bits are static} 60 1270 0 0 0.15 0.15 {}
C {nfet.sym} 0 1440 0 0 {name=Ni2a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 20 1410 0 1 {name=lNi2ad lab=B2}
C {lab_pin.sym} -20 1440 0 0 {name=lNi2ag lab=ICP2}
C {lab_pin.sym} 20 1470 0 1 {name=lNi2as lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=lNi2ab lab=VSS}
T {1 fin: code bits are static} 60 1430 0 0 0.15 0.15 {}
T {SWPV = NAND(UP, FZB): PMOS switch to VCTRL (on when low)} 600 -80 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=NlA3 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 -30 0 1 {name=lNlA3s lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=lNlA3g lab=UP}
C {lab_pin.sym} 620 30 0 1 {name=lNlA3d lab=SWPV}
C {lab_pin.sym} 620 0 0 1 {name=lNlA3b lab=VDD}
T {1 fin: SWPV rises slowly, the VCTRL switch lets go after the dump switch is on} 660 -10 0 0 0.15 0.15 {}
C {pfet.sym} 600 160 0 0 {name=NlA4 model=pmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 620 130 0 1 {name=lNlA4s lab=VDD}
C {lab_pin.sym} 580 160 0 0 {name=lNlA4g lab=FZB}
C {lab_pin.sym} 620 190 0 1 {name=lNlA4d lab=SWPV}
C {lab_pin.sym} 620 160 0 1 {name=lNlA4b lab=VDD}
T {1 fin: FREEZE holds SWPV high (static)} 660 150 0 0 0.15 0.15 {}
C {nfet.sym} 600 320 0 0 {name=NlA1 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 620 290 0 1 {name=lNlA1d lab=SWPV}
C {lab_pin.sym} 580 320 0 0 {name=lNlA1g lab=UP}
C {lab_pin.sym} 620 350 0 1 {name=lNlA1s lab=XA}
C {lab_pin.sym} 620 320 0 1 {name=lNlA1b lab=VSS}
T {4 fins in series: SWPV falls fast, the VCTRL switch is on before the dump switch lets go} 660 310 0 0 0.15 0.15 {}
C {nfet.sym} 600 480 0 0 {name=NlA2 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 620 450 0 1 {name=lNlA2d lab=XA}
C {lab_pin.sym} 580 480 0 0 {name=lNlA2g lab=FZB}
C {lab_pin.sym} 620 510 0 1 {name=lNlA2s lab=VSS}
C {lab_pin.sym} 620 480 0 1 {name=lNlA2b lab=VSS}
T {4 fins: as NlA1} 660 470 0 0 0.15 0.15 {}
T {SWPD = NOR(UPB, FREEZE): PMOS switch to DUMP} 600 560 0 0 0.2 0.2 {}
C {pfet.sym} 600 640 0 0 {name=NlB4 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 610 0 1 {name=lNlB4s lab=VDD}
C {lab_pin.sym} 580 640 0 0 {name=lNlB4g lab=FREEZE}
C {lab_pin.sym} 620 670 0 1 {name=lNlB4d lab=XB}
C {lab_pin.sym} 620 640 0 1 {name=lNlB4b lab=VDD}
T {2 fins in series: SWPD rises slowly, the dump switch lets go after the VCTRL switch is on} 660 630 0 0 0.15 0.15 {}
C {pfet.sym} 600 800 0 0 {name=NlB3 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 770 0 1 {name=lNlB3s lab=XB}
C {lab_pin.sym} 580 800 0 0 {name=lNlB3g lab=UPB}
C {lab_pin.sym} 620 830 0 1 {name=lNlB3d lab=SWPD}
C {lab_pin.sym} 620 800 0 1 {name=lNlB3b lab=VDD}
T {2 fins: as NlB4; UPB next to the output} 660 790 0 0 0.15 0.15 {}
C {nfet.sym} 600 960 0 0 {name=NlB1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 930 0 1 {name=lNlB1d lab=SWPD}
C {lab_pin.sym} 580 960 0 0 {name=lNlB1g lab=UPB}
C {lab_pin.sym} 620 990 0 1 {name=lNlB1s lab=VSS}
C {lab_pin.sym} 620 960 0 1 {name=lNlB1b lab=VSS}
T {2 fins alone: SWPD falls fast, the dump switch is on first at the end of an up pulse} 660 950 0 0 0.15 0.15 {}
C {nfet.sym} 600 1120 0 0 {name=NlB2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 620 1090 0 1 {name=lNlB2d lab=SWPD}
C {lab_pin.sym} 580 1120 0 0 {name=lNlB2g lab=FREEZE}
C {lab_pin.sym} 620 1150 0 1 {name=lNlB2s lab=VSS}
C {lab_pin.sym} 620 1120 0 1 {name=lNlB2b lab=VSS}
T {2 fins: FREEZE holds the dump switch on (static)} 660 1110 0 0 0.15 0.15 {}
T {SWNV = NOR(DNB, FREEZE): NMOS switch to VCTRL (on when high)} 1300 -80 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=NlC4 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=lNlC4s lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=lNlC4g lab=FREEZE}
C {lab_pin.sym} 1320 30 0 1 {name=lNlC4d lab=XC}
C {lab_pin.sym} 1320 0 0 1 {name=lNlC4b lab=VDD}
T {4 fins in series: SWNV rises fast, the VCTRL switch is on before the dump switch lets go} 1360 -10 0 0 0.15 0.15 {}
C {pfet.sym} 1300 160 0 0 {name=NlC3 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1320 130 0 1 {name=lNlC3s lab=XC}
C {lab_pin.sym} 1280 160 0 0 {name=lNlC3g lab=DNB}
C {lab_pin.sym} 1320 190 0 1 {name=lNlC3d lab=SWNV}
C {lab_pin.sym} 1320 160 0 1 {name=lNlC3b lab=VDD}
T {4 fins: as NlC4; DNB next to the output} 1360 150 0 0 0.15 0.15 {}
C {nfet.sym} 1300 320 0 0 {name=NlC1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1320 290 0 1 {name=lNlC1d lab=SWNV}
C {lab_pin.sym} 1280 320 0 0 {name=lNlC1g lab=DNB}
C {lab_pin.sym} 1320 350 0 1 {name=lNlC1s lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=lNlC1b lab=VSS}
T {1 fin: SWNV falls slowly, the VCTRL switch lets go after the dump switch is on} 1360 310 0 0 0.15 0.15 {}
C {nfet.sym} 1300 480 0 0 {name=NlC2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 450 0 1 {name=lNlC2d lab=SWNV}
C {lab_pin.sym} 1280 480 0 0 {name=lNlC2g lab=FREEZE}
C {lab_pin.sym} 1320 510 0 1 {name=lNlC2s lab=VSS}
C {lab_pin.sym} 1320 480 0 1 {name=lNlC2b lab=VSS}
T {2 fins: FREEZE holds the VCTRL switch off (static)} 1360 470 0 0 0.15 0.15 {}
T {SWND = NAND(DN, FZB): NMOS switch to DUMP} 1300 560 0 0 0.2 0.2 {}
C {pfet.sym} 1300 640 0 0 {name=NlD3 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 610 0 1 {name=lNlD3s lab=VDD}
C {lab_pin.sym} 1280 640 0 0 {name=lNlD3g lab=DN}
C {lab_pin.sym} 1320 670 0 1 {name=lNlD3d lab=SWND}
C {lab_pin.sym} 1320 640 0 1 {name=lNlD3b lab=VDD}
T {2 fins alone: SWND rises fast, the dump switch is on first at the end of a down pulse} 1360 630 0 0 0.15 0.15 {}
C {pfet.sym} 1300 800 0 0 {name=NlD4 model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 770 0 1 {name=lNlD4s lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=lNlD4g lab=FZB}
C {lab_pin.sym} 1320 830 0 1 {name=lNlD4d lab=SWND}
C {lab_pin.sym} 1320 800 0 1 {name=lNlD4b lab=VDD}
T {2 fins: FREEZE holds the dump switch on (static)} 1360 790 0 0 0.15 0.15 {}
C {nfet.sym} 1300 960 0 0 {name=NlD1 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 930 0 1 {name=lNlD1d lab=SWND}
C {lab_pin.sym} 1280 960 0 0 {name=lNlD1g lab=DN}
C {lab_pin.sym} 1320 990 0 1 {name=lNlD1s lab=XD}
C {lab_pin.sym} 1320 960 0 1 {name=lNlD1b lab=VSS}
T {2 fins in series: SWND falls slowly, the dump switch lets go late} 1360 950 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1120 0 0 {name=NlD2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1320 1090 0 1 {name=lNlD2d lab=XD}
C {lab_pin.sym} 1280 1120 0 0 {name=lNlD2g lab=FZB}
C {lab_pin.sym} 1320 1150 0 1 {name=lNlD2s lab=VSS}
C {lab_pin.sym} 1320 1120 0 1 {name=lNlD2b lab=VSS}
T {2 fins: as NlD1} 1360 1110 0 0 0.15 0.15 {}
T {source, steering pairs and sink} 2000 -80 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=NsrcP model=pmos_lvt l=40n nfin=5 m=20}
C {lab_pin.sym} 2020 -30 0 1 {name=lNsrcPs lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=lNsrcPg lab=VBP}
C {lab_pin.sym} 2020 30 0 1 {name=lNsrcPd lab=SP}
C {lab_pin.sym} 2020 0 0 1 {name=lNsrcPb lab=VDD}
T {100 fins, L 40 n: weak inversion at 25-100 uA, Vdsat ~0.1 V for the 0.8 VDD end; L for output resistance and flicker} 2060 -10 0 0 0.15 0.15 {}
C {pfet.sym} 2000 160 0 0 {name=NswPV model=pmos_lvt l=20n nfin=5 m=6}
C {lab_pin.sym} 2020 130 0 1 {name=lNswPVs lab=SP}
C {lab_pin.sym} 1980 160 0 0 {name=lNswPVg lab=SWPV}
C {lab_pin.sym} 2020 190 0 1 {name=lNswPVd lab=VCTRL}
C {lab_pin.sym} 2020 160 0 1 {name=lNswPVb lab=VDD}
T {30 fins: 14 mV drop at code 3, 29 mV at code 7 (tt, 0.8 VDD, where the source has least headroom)} 2060 150 0 0 0.15 0.15 {}
C {pfet.sym} 2000 320 0 0 {name=NswPD model=pmos_lvt l=20n nfin=5 m=6}
C {lab_pin.sym} 2020 290 0 1 {name=lNswPDs lab=SP}
C {lab_pin.sym} 1980 320 0 0 {name=lNswPDg lab=SWPD}
C {lab_pin.sym} 2020 350 0 1 {name=lNswPDd lab=DUMP}
C {lab_pin.sym} 2020 320 0 1 {name=lNswPDb lab=VDD}
T {30 fins: equal to NswPV, so SP stays put when the current is steered} 2060 310 0 0 0.15 0.15 {}
C {nfet.sym} 2000 480 0 0 {name=NswNV model=nmos_lvt l=20n nfin=5 m=5}
C {lab_pin.sym} 2020 450 0 1 {name=lNswNVd lab=VCTRL}
C {lab_pin.sym} 1980 480 0 0 {name=lNswNVg lab=SWNV}
C {lab_pin.sym} 2020 510 0 1 {name=lNswNVs lab=SN}
C {lab_pin.sym} 2020 480 0 1 {name=lNswNVb lab=VSS}
T {25 fins: 21 mV drop at code 7 (tt, 0.2 VDD, where the sink has least headroom)} 2060 470 0 0 0.15 0.15 {}
C {nfet.sym} 2000 640 0 0 {name=NswND model=nmos_lvt l=20n nfin=5 m=5}
C {lab_pin.sym} 2020 610 0 1 {name=lNswNDd lab=DUMP}
C {lab_pin.sym} 1980 640 0 0 {name=lNswNDg lab=SWND}
C {lab_pin.sym} 2020 670 0 1 {name=lNswNDs lab=SN}
C {lab_pin.sym} 2020 640 0 1 {name=lNswNDb lab=VSS}
T {25 fins: equal to NswNV} 2060 630 0 0 0.15 0.15 {}
C {nfet.sym} 2000 800 0 0 {name=NsnkN model=nmos_lvt l=40n nfin=5 m=14}
C {lab_pin.sym} 2020 770 0 1 {name=lNsnkNd lab=SN}
C {lab_pin.sym} 1980 800 0 0 {name=lNsnkNg lab=IBIAS}
C {lab_pin.sym} 2020 830 0 1 {name=lNsnkNs lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=lNsnkNb lab=VSS}
T {14 units of 5 fins, L 40 n: 25 uA at code 0 from IBIAS in 14 diode fins; weak inversion, Vdsat ~0.1 V} 2060 790 0 0 0.15 0.15 {}
C {nfet.sym} 2000 960 0 0 {name=NsnkS0 model=nmos_lvt l=40n nfin=5 m=2}
C {lab_pin.sym} 2020 930 0 1 {name=lNsnkS0d lab=SN}
C {lab_pin.sym} 1980 960 0 0 {name=lNsnkS0g lab=G0}
C {lab_pin.sym} 2020 990 0 1 {name=lNsnkS0s lab=VSS}
C {lab_pin.sym} 2020 960 0 1 {name=lNsnkS0b lab=VSS}
T {2 units: code bit 0 (sink 14 + 2 code units)} 2060 950 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1120 0 0 {name=NsnkS1 model=nmos_lvt l=40n nfin=5 m=4}
C {lab_pin.sym} 2020 1090 0 1 {name=lNsnkS1d lab=SN}
C {lab_pin.sym} 1980 1120 0 0 {name=lNsnkS1g lab=G1}
C {lab_pin.sym} 2020 1150 0 1 {name=lNsnkS1s lab=VSS}
C {lab_pin.sym} 2020 1120 0 1 {name=lNsnkS1b lab=VSS}
T {4 units: code bit 1} 2060 1110 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1280 0 0 {name=NsnkS2 model=nmos_lvt l=40n nfin=5 m=8}
C {lab_pin.sym} 2020 1250 0 1 {name=lNsnkS2d lab=SN}
C {lab_pin.sym} 1980 1280 0 0 {name=lNsnkS2g lab=G2}
C {lab_pin.sym} 2020 1310 0 1 {name=lNsnkS2s lab=VSS}
C {lab_pin.sym} 2020 1280 0 1 {name=lNsnkS2b lab=VSS}
T {8 units: code bit 2} 2060 1270 0 0 0.15 0.15 {}
T {replica leg, one fifth (1 fin where the pump has 5)} 2800 -80 0 0 0.2 0.2 {}
C {pfet.sym} 2800 0 0 0 {name=NrsrcP model=pmos_lvt l=40n nfin=1 m=20}
C {lab_pin.sym} 2820 -30 0 1 {name=lNrsrcPs lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=lNrsrcPg lab=VBP}
C {lab_pin.sym} 2820 30 0 1 {name=lNrsrcPd lab=RSP}
C {lab_pin.sym} 2820 0 0 1 {name=lNrsrcPb lab=VDD}
T {1/5 of NsrcP: the replica runs at a fifth of Icp} 2860 -10 0 0 0.15 0.15 {}
C {pfet.sym} 2800 160 0 0 {name=NrswP model=pmos_lvt l=20n nfin=1 m=6}
C {lab_pin.sym} 2820 130 0 1 {name=lNrswPs lab=RSP}
C {lab_pin.sym} 2780 160 0 0 {name=lNrswPg lab=VSS}
C {lab_pin.sym} 2820 190 0 1 {name=lNrswPd lab=REP}
C {lab_pin.sym} 2820 160 0 1 {name=lNrswPb lab=VDD}
T {1/5 of NswPV, held on: the same drop as the up path} 2860 150 0 0 0.15 0.15 {}
C {nfet.sym} 2800 320 0 0 {name=NrswN model=nmos_lvt l=20n nfin=1 m=5}
C {lab_pin.sym} 2820 290 0 1 {name=lNrswNd lab=REP}
C {lab_pin.sym} 2780 320 0 0 {name=lNrswNg lab=VDD}
C {lab_pin.sym} 2820 350 0 1 {name=lNrswNs lab=RSN}
C {lab_pin.sym} 2820 320 0 1 {name=lNrswNb lab=VSS}
T {1/5 of NswNV, held on: the same drop as the down path} 2860 310 0 0 0.15 0.15 {}
C {nfet.sym} 2800 480 0 0 {name=NrsnkN model=nmos_lvt l=40n nfin=1 m=14}
C {lab_pin.sym} 2820 450 0 1 {name=lNrsnkNd lab=RSN}
C {lab_pin.sym} 2780 480 0 0 {name=lNrsnkNg lab=IBIAS}
C {lab_pin.sym} 2820 510 0 1 {name=lNrsnkNs lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=lNrsnkNb lab=VSS}
T {1/5 of NsnkN} 2860 470 0 0 0.15 0.15 {}
C {nfet.sym} 2800 640 0 0 {name=NrsnkS0 model=nmos_lvt l=40n nfin=1 m=2}
C {lab_pin.sym} 2820 610 0 1 {name=lNrsnkS0d lab=RSN}
C {lab_pin.sym} 2780 640 0 0 {name=lNrsnkS0g lab=G0}
C {lab_pin.sym} 2820 670 0 1 {name=lNrsnkS0s lab=VSS}
C {lab_pin.sym} 2820 640 0 1 {name=lNrsnkS0b lab=VSS}
T {1/5 of NsnkS0} 2860 630 0 0 0.15 0.15 {}
C {nfet.sym} 2800 800 0 0 {name=NrsnkS1 model=nmos_lvt l=40n nfin=1 m=4}
C {lab_pin.sym} 2820 770 0 1 {name=lNrsnkS1d lab=RSN}
C {lab_pin.sym} 2780 800 0 0 {name=lNrsnkS1g lab=G1}
C {lab_pin.sym} 2820 830 0 1 {name=lNrsnkS1s lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=lNrsnkS1b lab=VSS}
T {1/5 of NsnkS1} 2860 790 0 0 0.15 0.15 {}
C {nfet.sym} 2800 960 0 0 {name=NrsnkS2 model=nmos_lvt l=40n nfin=1 m=8}
C {lab_pin.sym} 2820 930 0 1 {name=lNrsnkS2d lab=RSN}
C {lab_pin.sym} 2780 960 0 0 {name=lNrsnkS2g lab=G2}
C {lab_pin.sym} 2820 990 0 1 {name=lNrsnkS2s lab=VSS}
C {lab_pin.sym} 2820 960 0 1 {name=lNrsnkS2b lab=VSS}
T {1/5 of NsnkS2} 2860 950 0 0 0.15 0.15 {}
T {IBIAS diode (14 - code fins) and the PMOS tail bias} 3500 -80 0 0 0.2 0.2 {}
C {nfet.sym} 3500 0 0 0 {name=NdioN model=nmos_lvt l=40n nfin=1 m=7}
C {lab_pin.sym} 3520 -30 0 1 {name=lNdioNd lab=IBIAS}
C {lab_pin.sym} 3480 0 0 0 {name=lNdioNg lab=IBIAS}
C {lab_pin.sym} 3520 30 0 1 {name=lNdioNs lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=lNdioNb lab=VSS}
T {7 fins fixed, plus 7 - code switched: 14 - code in all, the same fin density as the sink} 3540 -10 0 0 0.15 0.15 {}
C {nfet.sym} 3500 160 0 0 {name=NdioS0 model=nmos_lvt l=40n nfin=1 m=1}
C {lab_pin.sym} 3520 130 0 1 {name=lNdioS0d lab=IBIAS}
C {lab_pin.sym} 3480 160 0 0 {name=lNdioS0g lab=D0}
C {lab_pin.sym} 3520 190 0 1 {name=lNdioS0s lab=VSS}
C {lab_pin.sym} 3520 160 0 1 {name=lNdioS0b lab=VSS}
T {1 fin: in the diode while ICP0 is low} 3540 150 0 0 0.15 0.15 {}
C {nfet.sym} 3500 320 0 0 {name=NdioS1 model=nmos_lvt l=40n nfin=1 m=2}
C {lab_pin.sym} 3520 290 0 1 {name=lNdioS1d lab=IBIAS}
C {lab_pin.sym} 3480 320 0 0 {name=lNdioS1g lab=D1}
C {lab_pin.sym} 3520 350 0 1 {name=lNdioS1s lab=VSS}
C {lab_pin.sym} 3520 320 0 1 {name=lNdioS1b lab=VSS}
T {2 fins: in the diode while ICP1 is low} 3540 310 0 0 0.15 0.15 {}
C {nfet.sym} 3500 480 0 0 {name=NdioS2 model=nmos_lvt l=40n nfin=1 m=4}
C {lab_pin.sym} 3520 450 0 1 {name=lNdioS2d lab=IBIAS}
C {lab_pin.sym} 3480 480 0 0 {name=lNdioS2g lab=D2}
C {lab_pin.sym} 3520 510 0 1 {name=lNdioS2s lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=lNdioS2b lab=VSS}
T {4 fins: in the diode while ICP2 is low} 3540 470 0 0 0.15 0.15 {}
C {nfet.sym} 3500 640 0 0 {name=NbC model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 3520 610 0 1 {name=lNbCd lab=PBT}
C {lab_pin.sym} 3480 640 0 0 {name=lNbCg lab=IBIAS}
C {lab_pin.sym} 3520 670 0 1 {name=lNbCs lab=VSS}
C {lab_pin.sym} 3520 640 0 1 {name=lNbCb lab=VSS}
T {2 fins: 0.7-1.4 uA (codes 0-7) for the PMOS tails} 3540 630 0 0 0.15 0.15 {}
C {pfet.sym} 3500 800 0 0 {name=NbPD model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 3520 770 0 1 {name=lNbPDs lab=VDD}
C {lab_pin.sym} 3480 800 0 0 {name=lNbPDg lab=PBT}
C {lab_pin.sym} 3520 830 0 1 {name=lNbPDd lab=PBT}
C {lab_pin.sym} 3520 800 0 1 {name=lNbPDb lab=VDD}
T {2 fins: diode, gate bias of the PMOS tails} 3540 790 0 0 0.15 0.15 {}
T {segment gate switches: a segment's gate is IBIAS or VSS} 4200 -80 0 0 0.2 0.2 {}
C {nfet.sym} 4200 0 0 0 {name=NgP0 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 -30 0 1 {name=lNgP0d lab=G0}
C {lab_pin.sym} 4180 0 0 0 {name=lNgP0g lab=ICP0}
C {lab_pin.sym} 4220 30 0 1 {name=lNgP0s lab=IBIAS}
C {lab_pin.sym} 4220 0 0 1 {name=lNgP0b lab=VSS}
T {1 fin: passes the static bias to a gate, no current} 4260 -10 0 0 0.15 0.15 {}
C {nfet.sym} 4200 160 0 0 {name=NgD0 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 130 0 1 {name=lNgD0d lab=G0}
C {lab_pin.sym} 4180 160 0 0 {name=lNgD0g lab=B0}
C {lab_pin.sym} 4220 190 0 1 {name=lNgD0s lab=VSS}
C {lab_pin.sym} 4220 160 0 1 {name=lNgD0b lab=VSS}
T {1 fin: holds an unused segment off} 4260 150 0 0 0.15 0.15 {}
C {nfet.sym} 4200 320 0 0 {name=NgP1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 290 0 1 {name=lNgP1d lab=G1}
C {lab_pin.sym} 4180 320 0 0 {name=lNgP1g lab=ICP1}
C {lab_pin.sym} 4220 350 0 1 {name=lNgP1s lab=IBIAS}
C {lab_pin.sym} 4220 320 0 1 {name=lNgP1b lab=VSS}
T {1 fin: as NgP0} 4260 310 0 0 0.15 0.15 {}
C {nfet.sym} 4200 480 0 0 {name=NgD1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 450 0 1 {name=lNgD1d lab=G1}
C {lab_pin.sym} 4180 480 0 0 {name=lNgD1g lab=B1}
C {lab_pin.sym} 4220 510 0 1 {name=lNgD1s lab=VSS}
C {lab_pin.sym} 4220 480 0 1 {name=lNgD1b lab=VSS}
T {1 fin: as NgD0} 4260 470 0 0 0.15 0.15 {}
C {nfet.sym} 4200 640 0 0 {name=NgP2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 610 0 1 {name=lNgP2d lab=G2}
C {lab_pin.sym} 4180 640 0 0 {name=lNgP2g lab=ICP2}
C {lab_pin.sym} 4220 670 0 1 {name=lNgP2s lab=IBIAS}
C {lab_pin.sym} 4220 640 0 1 {name=lNgP2b lab=VSS}
T {1 fin: as NgP0} 4260 630 0 0 0.15 0.15 {}
C {nfet.sym} 4200 800 0 0 {name=NgD2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 770 0 1 {name=lNgD2d lab=G2}
C {lab_pin.sym} 4180 800 0 0 {name=lNgD2g lab=B2}
C {lab_pin.sym} 4220 830 0 1 {name=lNgD2s lab=VSS}
C {lab_pin.sym} 4220 800 0 1 {name=lNgD2b lab=VSS}
T {1 fin: as NgD0} 4260 790 0 0 0.15 0.15 {}
C {nfet.sym} 4200 960 0 0 {name=NdP0 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 930 0 1 {name=lNdP0d lab=D0}
C {lab_pin.sym} 4180 960 0 0 {name=lNdP0g lab=B0}
C {lab_pin.sym} 4220 990 0 1 {name=lNdP0s lab=IBIAS}
C {lab_pin.sym} 4220 960 0 1 {name=lNdP0b lab=VSS}
T {1 fin: as NgP0, for the diode segment} 4260 950 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1120 0 0 {name=NdD0 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1090 0 1 {name=lNdD0d lab=D0}
C {lab_pin.sym} 4180 1120 0 0 {name=lNdD0g lab=ICP0}
C {lab_pin.sym} 4220 1150 0 1 {name=lNdD0s lab=VSS}
C {lab_pin.sym} 4220 1120 0 1 {name=lNdD0b lab=VSS}
T {1 fin: as NgD0, for the diode segment} 4260 1110 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1280 0 0 {name=NdP1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1250 0 1 {name=lNdP1d lab=D1}
C {lab_pin.sym} 4180 1280 0 0 {name=lNdP1g lab=B1}
C {lab_pin.sym} 4220 1310 0 1 {name=lNdP1s lab=IBIAS}
C {lab_pin.sym} 4220 1280 0 1 {name=lNdP1b lab=VSS}
T {1 fin: as NdP0} 4260 1270 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1440 0 0 {name=NdD1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1410 0 1 {name=lNdD1d lab=D1}
C {lab_pin.sym} 4180 1440 0 0 {name=lNdD1g lab=ICP1}
C {lab_pin.sym} 4220 1470 0 1 {name=lNdD1s lab=VSS}
C {lab_pin.sym} 4220 1440 0 1 {name=lNdD1b lab=VSS}
T {1 fin: as NdD0} 4260 1430 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1600 0 0 {name=NdP2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1570 0 1 {name=lNdP2d lab=D2}
C {lab_pin.sym} 4180 1600 0 0 {name=lNdP2g lab=B2}
C {lab_pin.sym} 4220 1630 0 1 {name=lNdP2s lab=IBIAS}
C {lab_pin.sym} 4220 1600 0 1 {name=lNdP2b lab=VSS}
T {1 fin: as NdP0} 4260 1590 0 0 0.15 0.15 {}
C {nfet.sym} 4200 1760 0 0 {name=NdD2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 4220 1730 0 1 {name=lNdD2d lab=D2}
C {lab_pin.sym} 4180 1760 0 0 {name=lNdD2g lab=ICP2}
C {lab_pin.sym} 4220 1790 0 1 {name=lNdD2s lab=VSS}
C {lab_pin.sym} 4220 1760 0 1 {name=lNdD2b lab=VSS}
T {1 fin: as NdD0} 4260 1750 0 0 0.15 0.15 {}
T {replica amplifier, NMOS-input half: out = VBP, rises when REP > VCTRL} 4900 -80 0 0 0.2 0.2 {}
C {nfet.sym} 4900 0 0 0 {name=NaNT model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 -30 0 1 {name=lNaNTd lab=TN}
C {lab_pin.sym} 4880 0 0 0 {name=lNaNTg lab=IBIAS}
C {lab_pin.sym} 4920 30 0 1 {name=lNaNTs lab=VSS}
C {lab_pin.sym} 4920 0 0 1 {name=lNaNTb lab=VSS}
T {2 fins: 0.7-1.4 uA tail; the replica loop only follows VCTRL (MHz)} 4960 -10 0 0 0.15 0.15 {}
C {nfet.sym} 4900 160 0 0 {name=NaN1 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 130 0 1 {name=lNaN1d lab=DA1}
C {lab_pin.sym} 4880 160 0 0 {name=lNaN1g lab=REP}
C {lab_pin.sym} 4920 190 0 1 {name=lNaN1s lab=TN}
C {lab_pin.sym} 4920 160 0 1 {name=lNaN1b lab=VSS}
T {2 fins, L 40 n: input pair, works for VCTRL above ~0.3 V} 4960 150 0 0 0.15 0.15 {}
C {nfet.sym} 4900 320 0 0 {name=NaN2 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 290 0 1 {name=lNaN2d lab=DA2}
C {lab_pin.sym} 4880 320 0 0 {name=lNaN2g lab=VCTRL}
C {lab_pin.sym} 4920 350 0 1 {name=lNaN2s lab=TN}
C {lab_pin.sym} 4920 320 0 1 {name=lNaN2b lab=VSS}
T {2 fins: matches NaN1} 4960 310 0 0 0.15 0.15 {}
C {pfet.sym} 4900 480 0 0 {name=NaPD1 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 450 0 1 {name=lNaPD1s lab=VDD}
C {lab_pin.sym} 4880 480 0 0 {name=lNaPD1g lab=DA1}
C {lab_pin.sym} 4920 510 0 1 {name=lNaPD1d lab=DA1}
C {lab_pin.sym} 4920 480 0 1 {name=lNaPD1b lab=VDD}
T {2 fins: diode; copies NaN1 to VBP} 4960 470 0 0 0.15 0.15 {}
C {pfet.sym} 4900 640 0 0 {name=NaPD2 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 610 0 1 {name=lNaPD2s lab=VDD}
C {lab_pin.sym} 4880 640 0 0 {name=lNaPD2g lab=DA2}
C {lab_pin.sym} 4920 670 0 1 {name=lNaPD2d lab=DA2}
C {lab_pin.sym} 4920 640 0 1 {name=lNaPD2b lab=VDD}
T {2 fins: diode; copies NaN2} 4960 630 0 0 0.15 0.15 {}
C {pfet.sym} 4900 800 0 0 {name=NaPO1 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 770 0 1 {name=lNaPO1s lab=VDD}
C {lab_pin.sym} 4880 800 0 0 {name=lNaPO1g lab=DA1}
C {lab_pin.sym} 4920 830 0 1 {name=lNaPO1d lab=VBP}
C {lab_pin.sym} 4920 800 0 1 {name=lNaPO1b lab=VDD}
T {2 fins, L 40 n: output pull-up; VBP swings near rail to rail} 4960 790 0 0 0.15 0.15 {}
C {pfet.sym} 4900 960 0 0 {name=NaPM2 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 930 0 1 {name=lNaPM2s lab=VDD}
C {lab_pin.sym} 4880 960 0 0 {name=lNaPM2g lab=DA2}
C {lab_pin.sym} 4920 990 0 1 {name=lNaPM2d lab=DA3}
C {lab_pin.sym} 4920 960 0 1 {name=lNaPM2b lab=VDD}
T {2 fins: turns NaN2's current down to NaND3} 4960 950 0 0 0.15 0.15 {}
C {nfet.sym} 4900 1120 0 0 {name=NaND3 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 1090 0 1 {name=lNaND3d lab=DA3}
C {lab_pin.sym} 4880 1120 0 0 {name=lNaND3g lab=DA3}
C {lab_pin.sym} 4920 1150 0 1 {name=lNaND3s lab=VSS}
C {lab_pin.sym} 4920 1120 0 1 {name=lNaND3b lab=VSS}
T {2 fins: diode} 4960 1110 0 0 0.15 0.15 {}
C {nfet.sym} 4900 1280 0 0 {name=NaNO3 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 4920 1250 0 1 {name=lNaNO3d lab=VBP}
C {lab_pin.sym} 4880 1280 0 0 {name=lNaNO3g lab=DA3}
C {lab_pin.sym} 4920 1310 0 1 {name=lNaNO3s lab=VSS}
C {lab_pin.sym} 4920 1280 0 1 {name=lNaNO3b lab=VSS}
T {2 fins, L 40 n: output pull-down} 4960 1270 0 0 0.15 0.15 {}
T {replica amplifier, PMOS-input half: the same output, for VCTRL near VSS} 5600 -80 0 0 0.2 0.2 {}
C {pfet.sym} 5600 0 0 0 {name=NaPT model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 -30 0 1 {name=lNaPTs lab=VDD}
C {lab_pin.sym} 5580 0 0 0 {name=lNaPTg lab=PBT}
C {lab_pin.sym} 5620 30 0 1 {name=lNaPTd lab=TP}
C {lab_pin.sym} 5620 0 0 1 {name=lNaPTb lab=VDD}
T {2 fins: tail, as NaNT} 5660 -10 0 0 0.15 0.15 {}
C {pfet.sym} 5600 160 0 0 {name=NaP1 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 130 0 1 {name=lNaP1s lab=TP}
C {lab_pin.sym} 5580 160 0 0 {name=lNaP1g lab=REP}
C {lab_pin.sym} 5620 190 0 1 {name=lNaP1d lab=DB1}
C {lab_pin.sym} 5620 160 0 1 {name=lNaP1b lab=VDD}
T {2 fins, L 40 n: input pair, works for VCTRL below ~0.4 V} 5660 150 0 0 0.15 0.15 {}
C {pfet.sym} 5600 320 0 0 {name=NaP2 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 290 0 1 {name=lNaP2s lab=TP}
C {lab_pin.sym} 5580 320 0 0 {name=lNaP2g lab=VCTRL}
C {lab_pin.sym} 5620 350 0 1 {name=lNaP2d lab=DB2}
C {lab_pin.sym} 5620 320 0 1 {name=lNaP2b lab=VDD}
T {2 fins: matches NaP1} 5660 310 0 0 0.15 0.15 {}
C {nfet.sym} 5600 480 0 0 {name=NaND1 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 450 0 1 {name=lNaND1d lab=DB1}
C {lab_pin.sym} 5580 480 0 0 {name=lNaND1g lab=DB1}
C {lab_pin.sym} 5620 510 0 1 {name=lNaND1s lab=VSS}
C {lab_pin.sym} 5620 480 0 1 {name=lNaND1b lab=VSS}
T {2 fins: diode; copies NaP1 to VBP} 5660 470 0 0 0.15 0.15 {}
C {nfet.sym} 5600 640 0 0 {name=NaND2 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 610 0 1 {name=lNaND2d lab=DB2}
C {lab_pin.sym} 5580 640 0 0 {name=lNaND2g lab=DB2}
C {lab_pin.sym} 5620 670 0 1 {name=lNaND2s lab=VSS}
C {lab_pin.sym} 5620 640 0 1 {name=lNaND2b lab=VSS}
T {2 fins: diode; copies NaP2} 5660 630 0 0 0.15 0.15 {}
C {nfet.sym} 5600 800 0 0 {name=NaNO1 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 770 0 1 {name=lNaNO1d lab=VBP}
C {lab_pin.sym} 5580 800 0 0 {name=lNaNO1g lab=DB1}
C {lab_pin.sym} 5620 830 0 1 {name=lNaNO1s lab=VSS}
C {lab_pin.sym} 5620 800 0 1 {name=lNaNO1b lab=VSS}
T {2 fins, L 40 n: output pull-down} 5660 790 0 0 0.15 0.15 {}
C {nfet.sym} 5600 960 0 0 {name=NaNM2 model=nmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 930 0 1 {name=lNaNM2d lab=DB3}
C {lab_pin.sym} 5580 960 0 0 {name=lNaNM2g lab=DB2}
C {lab_pin.sym} 5620 990 0 1 {name=lNaNM2s lab=VSS}
C {lab_pin.sym} 5620 960 0 1 {name=lNaNM2b lab=VSS}
T {2 fins: turns NaP2's current up to NaPD4} 5660 950 0 0 0.15 0.15 {}
C {pfet.sym} 5600 1120 0 0 {name=NaPD4 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 1090 0 1 {name=lNaPD4s lab=VDD}
C {lab_pin.sym} 5580 1120 0 0 {name=lNaPD4g lab=DB3}
C {lab_pin.sym} 5620 1150 0 1 {name=lNaPD4d lab=DB3}
C {lab_pin.sym} 5620 1120 0 1 {name=lNaPD4b lab=VDD}
T {2 fins: diode} 5660 1110 0 0 0.15 0.15 {}
C {pfet.sym} 5600 1280 0 0 {name=NaPO4 model=pmos_lvt l=40n nfin=2 m=1}
C {lab_pin.sym} 5620 1250 0 1 {name=lNaPO4s lab=VDD}
C {lab_pin.sym} 5580 1280 0 0 {name=lNaPO4g lab=DB3}
C {lab_pin.sym} 5620 1310 0 1 {name=lNaPO4d lab=VBP}
C {lab_pin.sym} 5620 1280 0 1 {name=lNaPO4b lab=VDD}
T {2 fins, L 40 n: output pull-up} 5660 1270 0 0 0.15 0.15 {}
C {capa.sym} 5600 1440 0 0 {name=CVBP value=\{1p*cscale\} m=1}
C {lab_pin.sym} 5600 1410 0 0 {name=lCVBPp lab=VBP}
C {lab_pin.sym} 5600 1470 0 0 {name=lCVBPm lab=VDD}
T {1 p to VDD: dominant pole of the replica loop; holds VBP against the source's switching and rides on VDD} 5640 1430 0 0 0.15 0.15 {}
T {dump follower: rail-to-rail unity buffer, DUMP = VCTRL} 6300 -80 0 0 0.2 0.2 {}
C {nfet.sym} 6300 0 0 0 {name=NfNT model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 -30 0 1 {name=lNfNTd lab=TFN}
C {lab_pin.sym} 6280 0 0 0 {name=lNfNTg lab=IBIAS}
C {lab_pin.sym} 6320 30 0 1 {name=lNfNTs lab=VSS}
C {lab_pin.sym} 6320 0 0 1 {name=lNfNTb lab=VSS}
T {4 fins: 1.4-2.9 uA tail; restores DUMP in ~20 ns after a long lone pulse} 6340 -10 0 0 0.15 0.15 {}
C {nfet.sym} 6300 160 0 0 {name=NfN1 model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 130 0 1 {name=lNfN1d lab=DFN}
C {lab_pin.sym} 6280 160 0 0 {name=lNfN1g lab=VCTRL}
C {lab_pin.sym} 6320 190 0 1 {name=lNfN1s lab=TFN}
C {lab_pin.sym} 6320 160 0 1 {name=lNfN1b lab=VSS}
T {4 fins, L 40 n: input at VCTRL (mirror side)} 6340 150 0 0 0.15 0.15 {}
C {nfet.sym} 6300 320 0 0 {name=NfN2 model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 290 0 1 {name=lNfN2d lab=DUMP}
C {lab_pin.sym} 6280 320 0 0 {name=lNfN2g lab=DUMP}
C {lab_pin.sym} 6320 350 0 1 {name=lNfN2s lab=TFN}
C {lab_pin.sym} 6320 320 0 1 {name=lNfN2b lab=VSS}
T {4 fins: matches NfN1; output fed back} 6340 310 0 0 0.15 0.15 {}
C {pfet.sym} 6300 480 0 0 {name=NfPD model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 450 0 1 {name=lNfPDs lab=VDD}
C {lab_pin.sym} 6280 480 0 0 {name=lNfPDg lab=DFN}
C {lab_pin.sym} 6320 510 0 1 {name=lNfPDd lab=DFN}
C {lab_pin.sym} 6320 480 0 1 {name=lNfPDb lab=VDD}
T {4 fins: mirror diode} 6340 470 0 0 0.15 0.15 {}
C {pfet.sym} 6300 640 0 0 {name=NfPM model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 610 0 1 {name=lNfPMs lab=VDD}
C {lab_pin.sym} 6280 640 0 0 {name=lNfPMg lab=DFN}
C {lab_pin.sym} 6320 670 0 1 {name=lNfPMd lab=DUMP}
C {lab_pin.sym} 6320 640 0 1 {name=lNfPMb lab=VDD}
T {4 fins: mirror output into DUMP} 6340 630 0 0 0.15 0.15 {}
C {pfet.sym} 6300 800 0 0 {name=NfPT model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 770 0 1 {name=lNfPTs lab=VDD}
C {lab_pin.sym} 6280 800 0 0 {name=lNfPTg lab=PBT}
C {lab_pin.sym} 6320 830 0 1 {name=lNfPTd lab=TFP}
C {lab_pin.sym} 6320 800 0 1 {name=lNfPTb lab=VDD}
T {4 fins: tail of the PMOS-input half, for VCTRL near VSS} 6340 790 0 0 0.15 0.15 {}
C {pfet.sym} 6300 960 0 0 {name=NfP1 model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 930 0 1 {name=lNfP1s lab=TFP}
C {lab_pin.sym} 6280 960 0 0 {name=lNfP1g lab=VCTRL}
C {lab_pin.sym} 6320 990 0 1 {name=lNfP1d lab=DFP}
C {lab_pin.sym} 6320 960 0 1 {name=lNfP1b lab=VDD}
T {4 fins, L 40 n: input at VCTRL (mirror side)} 6340 950 0 0 0.15 0.15 {}
C {pfet.sym} 6300 1120 0 0 {name=NfP2 model=pmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 1090 0 1 {name=lNfP2s lab=TFP}
C {lab_pin.sym} 6280 1120 0 0 {name=lNfP2g lab=DUMP}
C {lab_pin.sym} 6320 1150 0 1 {name=lNfP2d lab=DUMP}
C {lab_pin.sym} 6320 1120 0 1 {name=lNfP2b lab=VDD}
T {4 fins: matches NfP1; output fed back} 6340 1110 0 0 0.15 0.15 {}
C {nfet.sym} 6300 1280 0 0 {name=NfND model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 1250 0 1 {name=lNfNDd lab=DFP}
C {lab_pin.sym} 6280 1280 0 0 {name=lNfNDg lab=DFP}
C {lab_pin.sym} 6320 1310 0 1 {name=lNfNDs lab=VSS}
C {lab_pin.sym} 6320 1280 0 1 {name=lNfNDb lab=VSS}
T {4 fins: mirror diode} 6340 1270 0 0 0.15 0.15 {}
C {nfet.sym} 6300 1440 0 0 {name=NfNM model=nmos_lvt l=40n nfin=4 m=1}
C {lab_pin.sym} 6320 1410 0 1 {name=lNfNMd lab=DUMP}
C {lab_pin.sym} 6280 1440 0 0 {name=lNfNMg lab=DFP}
C {lab_pin.sym} 6320 1470 0 1 {name=lNfNMs lab=VSS}
C {lab_pin.sym} 6320 1440 0 1 {name=lNfNMb lab=VSS}
T {4 fins: mirror output into DUMP} 6340 1430 0 0 0.15 0.15 {}
C {capa.sym} 6300 1600 0 0 {name=CDUMP value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 6300 1570 0 0 {name=lCDUMPp lab=DUMP}
C {lab_pin.sym} 6300 1630 0 0 {name=lCDUMPm lab=VSS}
T {0.5 p: a 100 ps lone pulse at code 3 moves DUMP by ~9 mV; the follower restores it} 6340 1590 0 0 0.15 0.15 {}
T {preset switch: VCTRL to VREF} 7000 -80 0 0 0.2 0.2 {}
C {nfet.sym} 7000 0 0 0 {name=NprN model=nmos_slvt l=20n nfin=8 m=8}
C {lab_pin.sym} 7020 -30 0 1 {name=lNprNd lab=VCTRL}
C {lab_pin.sym} 6980 0 0 0 {name=lNprNg lab=PRESET}
C {lab_pin.sym} 7020 30 0 1 {name=lNprNs lab=VREF}
C {lab_pin.sym} 7020 0 0 1 {name=lNprNb lab=VSS}
T {64 fins slvt: with NprP under 200 ohm at VDD/2 (both at Vgs ~VDD/2); off, Vgs ~ -VDD/2 leaks pA} 7060 -10 0 0 0.15 0.15 {}
C {pfet.sym} 7000 160 0 0 {name=NprP model=pmos_slvt l=20n nfin=8 m=8}
C {lab_pin.sym} 7020 130 0 1 {name=lNprPs lab=VREF}
C {lab_pin.sym} 6980 160 0 0 {name=lNprPg lab=PRB}
C {lab_pin.sym} 7020 190 0 1 {name=lNprPd lab=VCTRL}
C {lab_pin.sym} 7020 160 0 1 {name=lNprPb lab=VDD}
T {64 fins slvt: the PMOS half of the transmission gate} 7060 150 0 0 0.15 0.15 {}
T {wire loads of the internal nets} 7800 -80 0 0 0.2 0.2 {}
C {wcap.sym} 7800 0 0 0 {name=CW1}
C {lab_pin.sym} 7800 0 0 0 {name=lCW1 lab=FZB}
C {wcap.sym} 7800 60 0 0 {name=CW2}
C {lab_pin.sym} 7800 60 0 0 {name=lCW2 lab=PRB}
C {wcap.sym} 7800 120 0 0 {name=CW3}
C {lab_pin.sym} 7800 120 0 0 {name=lCW3 lab=B0}
C {wcap.sym} 7800 180 0 0 {name=CW4}
C {lab_pin.sym} 7800 180 0 0 {name=lCW4 lab=B1}
C {wcap.sym} 7800 240 0 0 {name=CW5}
C {lab_pin.sym} 7800 240 0 0 {name=lCW5 lab=B2}
C {wcap.sym} 7800 300 0 0 {name=CW6}
C {lab_pin.sym} 7800 300 0 0 {name=lCW6 lab=SWPV}
C {wcap.sym} 7800 360 0 0 {name=CW7}
C {lab_pin.sym} 7800 360 0 0 {name=lCW7 lab=SWPD}
C {wcap.sym} 7800 420 0 0 {name=CW8}
C {lab_pin.sym} 7800 420 0 0 {name=lCW8 lab=SWNV}
C {wcap.sym} 7800 480 0 0 {name=CW9}
C {lab_pin.sym} 7800 480 0 0 {name=lCW9 lab=SWND}
C {wcap.sym} 7800 540 0 0 {name=CW10}
C {lab_pin.sym} 7800 540 0 0 {name=lCW10 lab=XA}
C {wcap.sym} 7800 600 0 0 {name=CW11}
C {lab_pin.sym} 7800 600 0 0 {name=lCW11 lab=XB}
C {wcap.sym} 7800 660 0 0 {name=CW12}
C {lab_pin.sym} 7800 660 0 0 {name=lCW12 lab=XC}
C {wcap.sym} 7800 720 0 0 {name=CW13}
C {lab_pin.sym} 7800 720 0 0 {name=lCW13 lab=XD}
C {wcap.sym} 7800 780 0 0 {name=CW14}
C {lab_pin.sym} 7800 780 0 0 {name=lCW14 lab=SP}
C {wcap.sym} 7800 840 0 0 {name=CW15}
C {lab_pin.sym} 7800 840 0 0 {name=lCW15 lab=SN}
C {wcap.sym} 7800 900 0 0 {name=CW16}
C {lab_pin.sym} 7800 900 0 0 {name=lCW16 lab=DUMP}
C {wcap.sym} 7800 960 0 0 {name=CW17}
C {lab_pin.sym} 7800 960 0 0 {name=lCW17 lab=VBP}
C {wcap.sym} 7800 1020 0 0 {name=CW18}
C {lab_pin.sym} 7800 1020 0 0 {name=lCW18 lab=REP}
C {wcap.sym} 7800 1080 0 0 {name=CW19}
C {lab_pin.sym} 7800 1080 0 0 {name=lCW19 lab=RSP}
C {wcap.sym} 7800 1140 0 0 {name=CW20}
C {lab_pin.sym} 7800 1140 0 0 {name=lCW20 lab=RSN}
C {wcap.sym} 7800 1200 0 0 {name=CW21}
C {lab_pin.sym} 7800 1200 0 0 {name=lCW21 lab=G0}
C {wcap.sym} 7800 1260 0 0 {name=CW22}
C {lab_pin.sym} 7800 1260 0 0 {name=lCW22 lab=G1}
C {wcap.sym} 7800 1320 0 0 {name=CW23}
C {lab_pin.sym} 7800 1320 0 0 {name=lCW23 lab=G2}
C {wcap.sym} 7800 1380 0 0 {name=CW24}
C {lab_pin.sym} 7800 1380 0 0 {name=lCW24 lab=D0}
C {wcap.sym} 7800 1440 0 0 {name=CW25}
C {lab_pin.sym} 7800 1440 0 0 {name=lCW25 lab=D1}
C {wcap.sym} 7800 1500 0 0 {name=CW26}
C {lab_pin.sym} 7800 1500 0 0 {name=lCW26 lab=D2}
C {wcap.sym} 7800 1560 0 0 {name=CW27}
C {lab_pin.sym} 7800 1560 0 0 {name=lCW27 lab=PBT}
C {wcap.sym} 7800 1620 0 0 {name=CW28}
C {lab_pin.sym} 7800 1620 0 0 {name=lCW28 lab=TN}
C {wcap.sym} 7800 1680 0 0 {name=CW29}
C {lab_pin.sym} 7800 1680 0 0 {name=lCW29 lab=DA1}
C {wcap.sym} 7800 1740 0 0 {name=CW30}
C {lab_pin.sym} 7800 1740 0 0 {name=lCW30 lab=DA2}
C {wcap.sym} 7800 1800 0 0 {name=CW31}
C {lab_pin.sym} 7800 1800 0 0 {name=lCW31 lab=DA3}
C {wcap.sym} 7800 1860 0 0 {name=CW32}
C {lab_pin.sym} 7800 1860 0 0 {name=lCW32 lab=TP}
C {wcap.sym} 7800 1920 0 0 {name=CW33}
C {lab_pin.sym} 7800 1920 0 0 {name=lCW33 lab=DB1}
C {wcap.sym} 7800 1980 0 0 {name=CW34}
C {lab_pin.sym} 7800 1980 0 0 {name=lCW34 lab=DB2}
C {wcap.sym} 7800 2040 0 0 {name=CW35}
C {lab_pin.sym} 7800 2040 0 0 {name=lCW35 lab=DB3}
C {wcap.sym} 7800 2100 0 0 {name=CW36}
C {lab_pin.sym} 7800 2100 0 0 {name=lCW36 lab=TFN}
C {wcap.sym} 7800 2160 0 0 {name=CW37}
C {lab_pin.sym} 7800 2160 0 0 {name=lCW37 lab=DFN}
C {wcap.sym} 7800 2220 0 0 {name=CW38}
C {lab_pin.sym} 7800 2220 0 0 {name=lCW38 lab=TFP}
C {wcap.sym} 7800 2280 0 0 {name=CW39}
C {lab_pin.sym} 7800 2280 0 0 {name=lCW39 lab=DFP}
