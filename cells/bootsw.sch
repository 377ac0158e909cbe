v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 30 0 0 {name=p2 lab=OUTS}
C {iopin.sym} -600 60 0 0 {name=p3 lab=OUTF}
C {ipin.sym} -600 90 0 0 {name=p4 lab=P1}
C {ipin.sym} -600 120 0 0 {name=p5 lab=P1B}
C {iopin.sym} -600 150 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 180 0 0 {name=p7 lab=VSS}
T {bootsw: bootstrapped input switch, one MDAC side (R-4, DR-9)} -600 -420 0 0 0.3 0.3 {}
T {track (P1 high): CB, charged to VDDA in hold, between IN (BOT) and GATE: VGS = VDDA CB / (CB + C_GATE) = 0.85 to 0.89 VDDA} -600 -370 0 0 0.2 0.2 {}
T {hold (P1 low): GATE to VSS, CB to VDDA and VSS; no settled device voltage over VDDA} -600 -345 0 0 0.2 0.2 {}
T {asleep: P1 held low (odd stages) or high (even: a whole hold phase recharges CB before the first track); no PD or WAKE port} -600 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSS L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {sampling switch to Cs's bottom plate: lvt 4/0.15 at VGS ~0.87 VDDA gives 179 to 419 ohm} 80 -25 0 0 0.15 0.15 {}
T {(ss_1v62_125 the largest), 2.4x inside 1 kOhm; its channel charge is released after the} 80 -7 0 0 0.15 0.15 {}
T {top plate has opened on P1E (bottom-plate sampling), so it does not reach the sample} 80 11 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MSF L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=OUTF}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {sampling switch to Cf's bottom plate: the same as MSS (one booster drives both; they share IN)} 80 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 330 0 0 {name=CB W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 300 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 0 360 0 1 {name=l10 lab=BOT}
T {boost capacitor: 200 fF, the 9.8 x 9.8 um unit of Cs and Cf; about 7 times the ~28 fF on GATE and TOP} 80 305 0 0 0.15 0.15 {}
T {(two 4/0.15 gates, MIN, M3, MPRE, MPROT, wires), so VGS = 0.85 to 0.89 VDDA. MIM, not a MOS} 80 323 0 0 0.15 0.15 {}
T {capacitor: it is linear, needs no bias and sits above the devices (no extra area); top plate c0 on} 80 341 0 0 0.15 0.15 {}
T {the floating node TOP, the bottom plate (m3, more stray to substrate) on the driven node BOT} 80 359 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 500 0 0 {name=MPRE L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -20 500 0 0 {name=l12 lab=GATE}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 20 500 0 1 {name=l14 lab=TOP}
T {charges TOP to VDDA in hold (GATE at VSS, VSG = VDDA): 1/0.35 refills an empty CB within one hold phase at every corner;} 80 475 0 0 0.15 0.15 {}
T {in track GATE = TOP keeps it off. hvt: an lvt 1/0.35 leaked 0.35 uA at ff_1v98_125 and let the boosted} 80 493 0 0 0.15 0.15 {}
T {gate droop 0.37 V within a track phase (flatness 25 %). Source on VDDA, n-well on TOP (the higher node in track)} 80 511 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MBOT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=BOT}
C {lab_pin.sym} -20 660 0 0 {name=l16 lab=P1B}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l18 lab=VSS}
T {bottom plate to VSS in hold; off in track with VDS = IN <= 1.05 V} 80 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 820 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l19 lab=BOT}
C {lab_pin.sym} -20 820 0 0 {name=l20 lab=GATE}
C {lab_pin.sym} 20 850 0 1 {name=l21 lab=IN}
C {lab_pin.sym} 20 820 0 1 {name=l22 lab=VSS}
T {bottom plate to IN in track; on the boosted GATE, so it passes the whole input range. 1/0.15:} 80 795 0 0 0.15 0.15 {}
T {BOT carries only CB's series stray (~30 fF), settled within a few ns} 80 813 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=TOP}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=XG}
C {lab_pin.sym} 1320 30 0 1 {name=l25 lab=GATE}
C {lab_pin.sym} 1320 0 0 1 {name=l26 lab=TOP}
T {puts TOP on GATE in track (VSG = TOP - XG = the boost voltage); regular pfet at L = 0.35: an lvt} 1380 -25 0 0 0.15 0.15 {}
T {2/0.35 leaked 1.5 uA from VDDA through MPRE, itself and MDIS in hold at ff_1v98_125. n-well on TOP} 1380 -7 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=M4 L=0.35 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1280 160 0 0 {name=l28 lab=P1}
C {lab_pin.sym} 1320 190 0 1 {name=l29 lab=XG}
C {lab_pin.sym} 1320 160 0 1 {name=l30 lab=VDDA}
T {holds XG at VDDA in hold, so M3 is off (TOP = VDDA, VSG = 0); off in track. L = 0.35 for leakage} 1380 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 320 0 0 {name=MX L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l31 lab=XG}
C {lab_pin.sym} 1280 320 0 0 {name=l32 lab=P1}
C {lab_pin.sym} 1320 350 0 1 {name=l33 lab=BOT}
C {lab_pin.sym} 1320 320 0 1 {name=l34 lab=VSS}
T {pulls XG onto BOT in track: M3 turns on while BOT is still at VSS, then XG follows BOT up to the} 1380 295 0 0 0.15 0.15 {}
T {input, so M3's VSG stays at the boost voltage (within the supply). lvt so that XG reaches 1.05 V at} 1380 313 0 0 0.15 0.15 {}
T {ss_1v62_m40 with P1 at VDDA; L = 0.5 for leakage in hold (VDS = VDDA there)} 1380 331 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MPROT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l35 lab=GATE}
C {lab_pin.sym} 1280 500 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 1320 530 0 1 {name=l37 lab=DIS}
C {lab_pin.sym} 1320 500 0 1 {name=l38 lab=VSS}
T {shields MDIS in track: DIS stays below VDDA - Vt while GATE is at IN + ~0.87 VDDA, so neither} 1380 475 0 0 0.15 0.15 {}
T {device sees more than the supply} 1380 493 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MDIS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l39 lab=DIS}
C {lab_pin.sym} 1280 660 0 0 {name=l40 lab=P1B}
C {lab_pin.sym} 1320 690 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1320 660 0 1 {name=l42 lab=VSS}
T {discharges GATE in hold: 1/0.15 with MPROT in series, GATE near VSS within about 1 ns of P1 falling} 1380 635 0 0 0.15 0.15 {}
C {capa.sym} 1300 880 0 0 {name=Cwgate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 850 0 1 {name=l43 lab=GATE}
C {lab_pin.sym} 1300 910 0 1 {name=l44 lab=VSS}
T {GATE: wire to both sampling devices} 1260 930 0 0 0.15 0.15 {}
C {capa.sym} 1500 880 0 0 {name=Cwtop m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 850 0 1 {name=l45 lab=TOP}
C {lab_pin.sym} 1500 910 0 1 {name=l46 lab=VSS}
T {TOP: n-wells of MPRE and M3 to substrate and wire} 1460 930 0 0 0.15 0.15 {}
C {capa.sym} 1700 880 0 0 {name=Cwbot m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 850 0 1 {name=l47 lab=BOT}
C {lab_pin.sym} 1700 910 0 1 {name=l48 lab=VSS}
T {BOT: CB's m3 bottom plate to substrate and wire} 1660 930 0 0 0.15 0.15 {}
T {estimated wire loads: 5 fF a node (Cw*, left out of LVS)} 1260 980 0 0 0.15 0.15 {}
