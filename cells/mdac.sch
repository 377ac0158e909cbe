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
T {mdac: stage-1 flip-around MDAC, gain 2} -600 -260 0 0 0.3 0.3 {}
T {Cs = Cf = 200 fF a side (four 4.83 x 4.83 um cap_mim_m3_1 units: 2 fF/um2 over the drawn size plus 0.15 um): kT/C of stage 1 about 0.2 mV rms at 125 C,} -600 -220 0 0 0.2 0.2 {}
T {Cs/Cf sigma 0.05% (0.47%/sqrt(100 um2)); top plates (c0) on the summing nodes, bottom plates driven.} -600 -195 0 0 0.2 0.2 {}
T {Input switches: one bootstrapped NMOS pair a side (cells/bootsw, R-4, DR-9);} -600 -170 0 0 0.2 0.2 {}
T {the other switches are lvt transmission gates, n W=4 L=0.15, p W=8 L=0.35; the top-plate switch opens on P1E, before the input switches open on P1} -600 -145 0 0 0.2 0.2 {}
T {(bottom-plate sampling: the input switches' charge is released after the top plate has opened).} -600 -120 0 0 0.2 0.2 {}
T {side P} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CSP1 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l900 lab=SUMP}
C {lab_pin.sym} 500 30 0 0 {name=l901 lab=BSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=CSP2 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l902 lab=SUMP}
C {lab_pin.sym} 540 30 0 0 {name=l903 lab=BSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 0 0 {name=CSP3 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l904 lab=SUMP}
C {lab_pin.sym} 580 30 0 0 {name=l905 lab=BSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=CSP4 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l906 lab=SUMP}
C {lab_pin.sym} 620 30 0 0 {name=l907 lab=BSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CFP1 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l908 lab=SUMP}
C {lab_pin.sym} 700 30 0 0 {name=l909 lab=BFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 0 0 0 {name=CFP2 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l910 lab=SUMP}
C {lab_pin.sym} 740 30 0 0 {name=l911 lab=BFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CFP3 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l912 lab=SUMP}
C {lab_pin.sym} 780 30 0 0 {name=l913 lab=BFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=CFP4 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l914 lab=SUMP}
C {lab_pin.sym} 820 30 0 0 {name=l915 lab=BFP}
T {Cs, Cf: 198 fF each, four separate 4.83 x 4.83 um units (own mismatch draws), common centroid in layout} 520 50 0 0 0.15 0.15 {}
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
C {bootsw.sym} 100 360 0 0 {name=XBP}
C {lab_pin.sym} 0 320 0 0 {name=lBP1 lab=INP}
C {lab_pin.sym} 200 320 0 1 {name=lBP2 lab=BSP}
C {lab_pin.sym} 200 360 0 1 {name=lBP3 lab=BFP}
C {lab_pin.sym} 0 360 0 0 {name=lBP4 lab=P1}
C {lab_pin.sym} 0 400 0 0 {name=lBP5 lab=P1B}
C {lab_pin.sym} 100 280 0 0 {name=lBP6 lab=VDDA}
C {lab_pin.sym} 100 440 0 0 {name=lBP7 lab=VSS}
T {input to the Cs (BSP) and Cf (BFP) bottom plates on P1: bootstrapped NMOS pair, one booster for both (they share INP)} 0 470 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CSN1 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l916 lab=SUMN}
C {lab_pin.sym} 1900 30 0 0 {name=l917 lab=BSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 0 0 0 {name=CSN2 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l918 lab=SUMN}
C {lab_pin.sym} 1940 30 0 0 {name=l919 lab=BSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 0 0 0 {name=CSN3 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l920 lab=SUMN}
C {lab_pin.sym} 1980 30 0 0 {name=l921 lab=BSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 0 0 0 {name=CSN4 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l922 lab=SUMN}
C {lab_pin.sym} 2020 30 0 0 {name=l923 lab=BSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CFN1 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l924 lab=SUMN}
C {lab_pin.sym} 2100 30 0 0 {name=l925 lab=BFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 0 0 0 {name=CFN2 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 0 {name=l926 lab=SUMN}
C {lab_pin.sym} 2140 30 0 0 {name=l927 lab=BFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 0 0 0 {name=CFN3 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l928 lab=SUMN}
C {lab_pin.sym} 2180 30 0 0 {name=l929 lab=BFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 0 0 0 {name=CFN4 W=4.83 L=4.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l930 lab=SUMN}
C {lab_pin.sym} 2220 30 0 0 {name=l931 lab=BFN}
T {Cs, Cf: 198 fF each, four separate 4.83 x 4.83 um units (own mismatch draws), common centroid in layout} 1920 50 0 0 0.15 0.15 {}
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
C {bootsw.sym} 1500 360 0 0 {name=XBN}
C {lab_pin.sym} 1400 320 0 0 {name=lBN1 lab=INN}
C {lab_pin.sym} 1600 320 0 1 {name=lBN2 lab=BSN}
C {lab_pin.sym} 1600 360 0 1 {name=lBN3 lab=BFN}
C {lab_pin.sym} 1400 360 0 0 {name=lBN4 lab=P1}
C {lab_pin.sym} 1400 400 0 0 {name=lBN5 lab=P1B}
C {lab_pin.sym} 1500 280 0 0 {name=lBN6 lab=VDDA}
C {lab_pin.sym} 1500 440 0 0 {name=lBN7 lab=VSS}
T {input to the Cs (BSN) and Cf (BFN) bottom plates on P1: bootstrapped NMOS pair, one booster for both (they share INN)} 1400 470 0 0 0.15 0.15 {}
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
