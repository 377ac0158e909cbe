v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -600 -660 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -600 -620 0 0 {name=p3 lab=VSS}
C {opin.sym} -600 -540 0 0 {name=p4 lab=TP250}
C {opin.sym} -600 -500 0 0 {name=p5 lab=TP125}
C {opin.sym} -600 -460 0 0 {name=p6 lab=TMID}
C {opin.sym} -600 -420 0 0 {name=p7 lab=TN125}
C {opin.sym} -600 -380 0 0 {name=p8 lab=TN250}
T {ladder: eight-segment res_high_po threshold ladder} -600 -1000 0 0 0.22 0.22 {}
T {Taps: TP250 = VREFN + 6/8 Vref (0.925 V), TP125 5/8 (0.8625), TMID 4/8 (0.800), TN125 3/8 (0.7375), TN250 2/8 (0.675); R1P and R1N are internal taps.} -600 -970 0 0 0.22 0.22 {}
T {Segment: W = 0.69 um, L = 84 um. Kit model: body 325 ohm/sq (typical; 277 low, 370 high) on an effective width of 0.689 um,} -600 -940 0 0 0.22 0.22 {}
T {L + 0.247 um long, plus 409 ohm of head: 40.2 kohm a segment, 321 kohm in all, 1.56 uA with 0.5 V (>= 250 kohm and <= 2 uA} -600 -910 0 0 0.22 0.22 {}
T {at the res-low corner, about 274 kohm at -40 C). Matching: 2.06 %.um / sqrt(W L) = 0.27 % a segment, under 0.3 mV a tap.} -600 -880 0 0 0.22 0.22 {}
T {Each tap to VSS through cap_mim_m3_1 30 x 30 um, MF = 2 (about 3.6 pF): comparator kickback over this charge stays under} -600 -850 0 0 0.22 0.22 {}
T {1 mV; the tap's source resistance (up to 80 kohm) gives a 0.3 us recovery, within one clock cycle.} -600 -820 0 0 0.22 0.22 {}
T {The substrate terminal of every resistor goes to VSS.} -600 -790 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -600 0 0 {name=R1
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l9 lab=VREFP}
C {lab_pin.sym} 0 -570 0 1 {name=l10 lab=R1P}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=VSS}
T {R1: segment 1, VREFP to R1P: W 0.69 L 84, 40.2 kohm typical} 80 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -440 0 0 {name=R2
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -470 0 1 {name=l12 lab=R1P}
C {lab_pin.sym} 0 -410 0 1 {name=l13 lab=TP250}
C {lab_pin.sym} -20 -440 0 0 {name=l14 lab=VSS}
T {R2: segment 2, same as R1} 80 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -280 0 0 {name=R3
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -310 0 1 {name=l15 lab=TP250}
C {lab_pin.sym} 0 -250 0 1 {name=l16 lab=TP125}
C {lab_pin.sym} -20 -280 0 0 {name=l17 lab=VSS}
T {R3: segment 3, same as R1} 80 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -120 0 0 {name=R4
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -150 0 1 {name=l18 lab=TP125}
C {lab_pin.sym} 0 -90 0 1 {name=l19 lab=TMID}
C {lab_pin.sym} -20 -120 0 0 {name=l20 lab=VSS}
T {R4: segment 4, same as R1} 80 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 40 0 0 {name=R5
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 10 0 1 {name=l21 lab=TMID}
C {lab_pin.sym} 0 70 0 1 {name=l22 lab=TN125}
C {lab_pin.sym} -20 40 0 0 {name=l23 lab=VSS}
T {R5: segment 5, same as R1} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=R6
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l24 lab=TN125}
C {lab_pin.sym} 0 230 0 1 {name=l25 lab=TN250}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=VSS}
T {R6: segment 6, same as R1} 80 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 360 0 0 {name=R7
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l27 lab=TN250}
C {lab_pin.sym} 0 390 0 1 {name=l28 lab=R1N}
C {lab_pin.sym} -20 360 0 0 {name=l29 lab=VSS}
T {R7: segment 7, same as R1} 80 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 520 0 0 {name=R8
L=84
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l30 lab=R1N}
C {lab_pin.sym} 0 550 0 1 {name=l31 lab=VREFN}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=VSS}
T {R8: segment 8, same as R1} 80 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l33 lab=TP250}
C {lab_pin.sym} 700 -470 0 1 {name=l34 lab=VSS}
T {C1: decoupling of TP250: 30 x 30 um, MF 2, 3.6 pF against kickback} 760 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l35 lab=TP125}
C {lab_pin.sym} 700 -270 0 1 {name=l36 lab=VSS}
T {C2: decoupling of TP125, as C1} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l37 lab=TMID}
C {lab_pin.sym} 700 -70 0 1 {name=l38 lab=VSS}
T {C3: decoupling of TMID, as C1} 760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l39 lab=TN125}
C {lab_pin.sym} 700 130 0 1 {name=l40 lab=VSS}
T {C4: decoupling of TN125, as C1} 760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l41 lab=TN250}
C {lab_pin.sym} 700 330 0 1 {name=l42 lab=VSS}
T {C5: decoupling of TN250, as C1} 760 290 0 0 0.2 0.2 {}
