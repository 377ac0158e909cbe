v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 30 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 60 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -600 90 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -600 120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -600 150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 180 0 0 {name=p7 lab=VREFP}
C {ipin.sym} -600 210 0 0 {name=p8 lab=VREFN}
C {ipin.sym} -600 240 0 0 {name=p9 lab=VCM}
C {ipin.sym} -600 270 0 0 {name=p10 lab=VICM}
C {ipin.sym} -600 300 0 0 {name=p11 lab=P1}
C {ipin.sym} -600 330 0 0 {name=p12 lab=P1B}
C {ipin.sym} -600 360 0 0 {name=p13 lab=P1E}
C {ipin.sym} -600 390 0 0 {name=p14 lab=P1EB}
C {ipin.sym} -600 420 0 0 {name=p15 lab=P2}
C {ipin.sym} -600 450 0 0 {name=p16 lab=P2B}
C {ipin.sym} -600 480 0 0 {name=p17 lab=DP}
C {ipin.sym} -600 510 0 0 {name=p18 lab=DPB}
C {ipin.sym} -600 540 0 0 {name=p19 lab=DM}
C {ipin.sym} -600 570 0 0 {name=p20 lab=DMB}
C {ipin.sym} -600 600 0 0 {name=p21 lab=DZ}
C {ipin.sym} -600 630 0 0 {name=p22 lab=DZB}
C {iopin.sym} -600 660 0 0 {name=p23 lab=VDDA}
C {iopin.sym} -600 690 0 0 {name=p24 lab=VSS}
T {mdac_tg: flip-around MDAC of stages 2 to 6, gain 2} -600 -260 0 0 0.3 0.3 {}
T {Input switches: lvt TGs; a held residue, so their signal-dependent Ron costs no accuracy (bootstrapped here, it disturbed the previous stage: docs/failures.md)} -600 -300 0 0 0.2 0.2 {}
T {Cs = Cf = 200 fF a side (9.8 x 9.8 um cap_mim_m3_1: 2 fF/um2 over the drawn size plus 0.15 um): kT/C of stage 1 about 0.2 mV rms at 125 C,} -600 -220 0 0 0.2 0.2 {}
T {Cs/Cf sigma 0.05% (0.47%/sqrt(100 um2)); top plates (c0) on the summing nodes, bottom plates driven.} -600 -195 0 0 0.2 0.2 {}
T {All switches are lvt transmission gates: n W=4 L=0.15, p W=8 L=0.35 give Ron < 1 kOhm over 0.55..1.05 V;} -600 -170 0 0 0.2 0.2 {}
T {the top-plate switch opens on P1E, before the bottom-plate input switches (bottom-plate sampling).} -600 -145 0 0 0.2 0.2 {}
T {side P} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CSP W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l25 lab=SUMP}
C {lab_pin.sym} 560 30 0 0 {name=l26 lab=BSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=CFP W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l27 lab=SUMP}
C {lab_pin.sym} 760 30 0 0 {name=l28 lab=BFP}
T {Cs, Cf: 198 fF each, 9.8 x 9.8 um} 520 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MTOPPn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l29 lab=SUMP}
C {lab_pin.sym} -20 150 0 0 {name=l30 lab=P1E}
C {lab_pin.sym} 20 180 0 1 {name=l31 lab=VICM}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=MTOPPp L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l33 lab=VICM}
C {lab_pin.sym} 180 150 0 0 {name=l34 lab=P1EB}
C {lab_pin.sym} 220 180 0 1 {name=l35 lab=SUMP}
C {lab_pin.sym} 220 150 0 1 {name=l36 lab=VDDA}
T {top plate to VICM (0.37 to 0.85 V over corners), opens first on P1E: a TG, n 2/0.15, p 4/0.35} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 290 0 0 {name=MINSPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l37 lab=BSP}
C {lab_pin.sym} -20 290 0 0 {name=l38 lab=P1}
C {lab_pin.sym} 20 320 0 1 {name=l39 lab=INP}
C {lab_pin.sym} 20 290 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 290 0 0 {name=MINSPp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 260 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 180 290 0 0 {name=l42 lab=P1B}
C {lab_pin.sym} 220 320 0 1 {name=l43 lab=BSP}
C {lab_pin.sym} 220 290 0 1 {name=l44 lab=VDDA}
T {input to Cs bottom on P1: 4/0.15 and 8/0.35 for Ron < 1 kOhm at ss 1.62 V -40 C} -40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 430 0 0 {name=MINFPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l45 lab=BFP}
C {lab_pin.sym} -20 430 0 0 {name=l46 lab=P1}
C {lab_pin.sym} 20 460 0 1 {name=l47 lab=INP}
C {lab_pin.sym} 20 430 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 430 0 0 {name=MINFPp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 400 0 1 {name=l49 lab=INP}
C {lab_pin.sym} 180 430 0 0 {name=l50 lab=P1B}
C {lab_pin.sym} 220 460 0 1 {name=l51 lab=BFP}
C {lab_pin.sym} 220 430 0 1 {name=l52 lab=VDDA}
T {input to Cf bottom on P1, same as Cs's switch} -40 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 570 0 0 {name=MFBPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l53 lab=BFP}
C {lab_pin.sym} -20 570 0 0 {name=l54 lab=P2}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 20 570 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 570 0 0 {name=MFBPp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 540 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 180 570 0 0 {name=l58 lab=P2B}
C {lab_pin.sym} 220 600 0 1 {name=l59 lab=BFP}
C {lab_pin.sym} 220 570 0 1 {name=l60 lab=VDDA}
T {Cf flips to the output on P2; inside the loop, so 4/0.15 and 8/0.35 keep its pole far above GBW} -40 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 710 0 0 {name=MDPPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l61 lab=BSP}
C {lab_pin.sym} -20 710 0 0 {name=l62 lab=DP}
C {lab_pin.sym} 20 740 0 1 {name=l63 lab=VREFP}
C {lab_pin.sym} 20 710 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 710 0 0 {name=MDPPp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 680 0 1 {name=l65 lab=VREFP}
C {lab_pin.sym} 180 710 0 0 {name=l66 lab=DPB}
C {lab_pin.sym} 220 740 0 1 {name=l67 lab=BSP}
C {lab_pin.sym} 220 710 0 1 {name=l68 lab=VDDA}
T {Cs bottom to VREFP when d = +1 (DP = P2 and frozen and BH)} -40 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MDMPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l69 lab=BSP}
C {lab_pin.sym} -20 850 0 0 {name=l70 lab=DM}
C {lab_pin.sym} 20 880 0 1 {name=l71 lab=VREFN}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 850 0 0 {name=MDMPp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l73 lab=VREFN}
C {lab_pin.sym} 180 850 0 0 {name=l74 lab=DMB}
C {lab_pin.sym} 220 880 0 1 {name=l75 lab=BSP}
C {lab_pin.sym} 220 850 0 1 {name=l76 lab=VDDA}
T {Cs bottom to VREFN when d = -1} -40 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 990 0 0 {name=MDZPn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l77 lab=BSP}
C {lab_pin.sym} -20 990 0 0 {name=l78 lab=DZ}
C {lab_pin.sym} 20 1020 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 20 990 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 990 0 0 {name=MDZPp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 960 0 1 {name=l81 lab=VCM}
C {lab_pin.sym} 180 990 0 0 {name=l82 lab=DZB}
C {lab_pin.sym} 220 1020 0 1 {name=l83 lab=BSP}
C {lab_pin.sym} 220 990 0 1 {name=l84 lab=VDDA}
T {Cs bottom to VCM when d = 0} -40 1040 0 0 0.15 0.15 {}
T {side N} 1400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=CSN W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 0 {name=l85 lab=SUMN}
C {lab_pin.sym} 1960 30 0 0 {name=l86 lab=BSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=CFN W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l87 lab=SUMN}
C {lab_pin.sym} 2160 30 0 0 {name=l88 lab=BFN}
T {Cs, Cf: 198 fF each, 9.8 x 9.8 um} 1920 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=MTOPNn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l89 lab=SUMN}
C {lab_pin.sym} 1380 150 0 0 {name=l90 lab=P1E}
C {lab_pin.sym} 1420 180 0 1 {name=l91 lab=VICM}
C {lab_pin.sym} 1420 150 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 150 0 0 {name=MTOPNp L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l93 lab=VICM}
C {lab_pin.sym} 1580 150 0 0 {name=l94 lab=P1EB}
C {lab_pin.sym} 1620 180 0 1 {name=l95 lab=SUMN}
C {lab_pin.sym} 1620 150 0 1 {name=l96 lab=VDDA}
T {top plate to VICM (0.37 to 0.85 V over corners), opens first on P1E: a TG, n 2/0.15, p 4/0.35} 1360 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 290 0 0 {name=MINSNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 260 0 1 {name=l97 lab=BSN}
C {lab_pin.sym} 1380 290 0 0 {name=l98 lab=P1}
C {lab_pin.sym} 1420 320 0 1 {name=l99 lab=INN}
C {lab_pin.sym} 1420 290 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 290 0 0 {name=MINSNp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 260 0 1 {name=l101 lab=INN}
C {lab_pin.sym} 1580 290 0 0 {name=l102 lab=P1B}
C {lab_pin.sym} 1620 320 0 1 {name=l103 lab=BSN}
C {lab_pin.sym} 1620 290 0 1 {name=l104 lab=VDDA}
T {input to Cs bottom on P1: 4/0.15 and 8/0.35 for Ron < 1 kOhm at ss 1.62 V -40 C} 1360 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 430 0 0 {name=MINFNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 400 0 1 {name=l105 lab=BFN}
C {lab_pin.sym} 1380 430 0 0 {name=l106 lab=P1}
C {lab_pin.sym} 1420 460 0 1 {name=l107 lab=INN}
C {lab_pin.sym} 1420 430 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 430 0 0 {name=MINFNp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 400 0 1 {name=l109 lab=INN}
C {lab_pin.sym} 1580 430 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 1620 460 0 1 {name=l111 lab=BFN}
C {lab_pin.sym} 1620 430 0 1 {name=l112 lab=VDDA}
T {input to Cf bottom on P1, same as Cs's switch} 1360 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 570 0 0 {name=MFBNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 540 0 1 {name=l113 lab=BFN}
C {lab_pin.sym} 1380 570 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 1420 600 0 1 {name=l115 lab=OUTN}
C {lab_pin.sym} 1420 570 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 570 0 0 {name=MFBNp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 540 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 1580 570 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 1620 600 0 1 {name=l119 lab=BFN}
C {lab_pin.sym} 1620 570 0 1 {name=l120 lab=VDDA}
T {Cf flips to the output on P2; inside the loop, so 4/0.15 and 8/0.35 keep its pole far above GBW} 1360 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 710 0 0 {name=MDPNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 680 0 1 {name=l121 lab=BSN}
C {lab_pin.sym} 1380 710 0 0 {name=l122 lab=DP}
C {lab_pin.sym} 1420 740 0 1 {name=l123 lab=VREFN}
C {lab_pin.sym} 1420 710 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 710 0 0 {name=MDPNp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 680 0 1 {name=l125 lab=VREFN}
C {lab_pin.sym} 1580 710 0 0 {name=l126 lab=DPB}
C {lab_pin.sym} 1620 740 0 1 {name=l127 lab=BSN}
C {lab_pin.sym} 1620 710 0 1 {name=l128 lab=VDDA}
T {Cs bottom to VREFN when d = +1 (DP = P2 and frozen and BH)} 1360 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 850 0 0 {name=MDMNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l129 lab=BSN}
C {lab_pin.sym} 1380 850 0 0 {name=l130 lab=DM}
C {lab_pin.sym} 1420 880 0 1 {name=l131 lab=VREFP}
C {lab_pin.sym} 1420 850 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 850 0 0 {name=MDMNp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 820 0 1 {name=l133 lab=VREFP}
C {lab_pin.sym} 1580 850 0 0 {name=l134 lab=DMB}
C {lab_pin.sym} 1620 880 0 1 {name=l135 lab=BSN}
C {lab_pin.sym} 1620 850 0 1 {name=l136 lab=VDDA}
T {Cs bottom to VREFP when d = -1} 1360 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 990 0 0 {name=MDZNn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 960 0 1 {name=l137 lab=BSN}
C {lab_pin.sym} 1380 990 0 0 {name=l138 lab=DZ}
C {lab_pin.sym} 1420 1020 0 1 {name=l139 lab=VCM}
C {lab_pin.sym} 1420 990 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 990 0 0 {name=MDZNp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 960 0 1 {name=l141 lab=VCM}
C {lab_pin.sym} 1580 990 0 0 {name=l142 lab=DZB}
C {lab_pin.sym} 1620 1020 0 1 {name=l143 lab=BSN}
C {lab_pin.sym} 1620 990 0 1 {name=l144 lab=VDDA}
T {Cs bottom to VCM when d = 0} 1360 1040 0 0 0.15 0.15 {}
