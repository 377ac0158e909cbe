v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -1160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -1120 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 -1080 0 0 {name=p3 lab=INN}
C {opin.sym} -400 -1040 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 -1000 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -400 -960 0 0 {name=p6 lab=VCM}
C {iopin.sym} -400 -920 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -400 -880 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 -840 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 -800 0 0 {name=p10 lab=P2}
C {ipin.sym} -400 -760 0 0 {name=p11 lab=P2B}
C {ipin.sym} -400 -720 0 0 {name=p12 lab=WAKE}
T {ota: folded-cascode OTA, switched-capacitor CMFB, WAKE preset} -400 -1500 0 0 0.2 0.2 {}
T {Currents (from IBIAS = 10 uA, 5 uA a PMOS unit): tail 60, output branches 2 x 10, bias branches 10 + 5 + 5, IBIAS 10: ~109 uA in all. Sinks 40 uA a side: 25 from VBN, 15 from CMC.} -400 -1440 0 0 0.2 0.2 {}
T {PMOS lvt input pair at VICM (bias cell's replica); NMOS folding sinks and cascodes; PMOS cascode loads; wide-swing (Sooch) cascode biases; SC CMFB (CC sense, CR refresh on P1); output reset on P1} -400 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPB W=16 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -870 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -900 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -900 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {IBIAS diode: takes the 10 uA the bias cell sinks; 2 units of W/L=16/2 (5 uA a unit, Vdsat ~0.13 V, L=2 for mirror accuracy); no current in = OTA off} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPT W=16 L=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -670 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -700 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -700 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {tail: 12 units = 60 uA: 30 uA an input device; Vsd over Vdsat 239 to 473 mV at the bias cell's VICM over the corners (headroom bench)} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPS1 W=16 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -470 0 0 {name=l10 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 -500 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -500 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {top source, OUTN side: 2 units = 10 uA: small beside the 30 uA of the input device (gain), enough for ~28 V/us; Vsd 0.19..0.26 V set by XP} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPS2 W=16 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -270 0 0 {name=l14 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {top source, OUTP side: as MPS1} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB1 W=16 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -70 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {feeds the VBN diode: 2 units = 10 uA} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPB2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 130 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -20 100 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 100 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {feeds the VBNC diode: 1 unit = 5 uA} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {VBN diode: 2 NMOS units W/L=4/2 at 10 uA, same density as the sinks; VBN is also the CMFB bias level} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNBT W=12 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 530 0 0 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 500 0 0 {name=l31 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 500 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {VBNC (wide-swing, Sooch): diode at the NMOS cascode's current density (5 uA), so VBNC - Vgs(cascode) = V(XN) = the folding-node voltage} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNBB W=0.85 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 730 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l35 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 700 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {triode device under MNBT: W/L=0.85/2 sets XN 0.20..0.30 V over corners, about Vdsat(sink) + 0.1 V} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNB3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l37 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 930 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 900 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {sinks 5 uA (1 NMOS unit) from the VBPC diode} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MPBT W=16 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l41 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 1130 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -20 1100 0 0 {name=l43 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1100 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {VBPC (wide-swing, Sooch): diode at the PMOS cascode's current density (5 uA), so V(XP) = the top sources' drain voltage} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPBB W=1.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1330 0 0 {name=l46 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 1300 0 0 {name=l47 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1300 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {triode device over MPBT: W/L=1.5/1 sets VDDA - V(XP) 0.19..0.26 V over corners, about Vdsat(top source) + 0.08 V} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=M1 W=32 L=1.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2420 -870 0 0 {name=l50 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2380 -900 0 0 {name=l51 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2420 -900 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {input, INP: lvt (VICM from the replica leaves the tail >= 0.239 V over Vdsat at ss_1v62_m40, headroom bench); W/L=32/1.0 nf=4 at 30 uA: gm 0.27..0.38 mS over corners; L=1 halves its gds at the folding node (gain); common-centroid with M2} 2460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -700 0 0 {name=M2 W=32 L=1.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2420 -670 0 0 {name=l54 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2380 -700 0 0 {name=l55 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2420 -700 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {input, INN: as M1} 2460 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=MNS1 W=4 L=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l57 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2420 -470 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -500 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 -500 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {fixed sink: 5 units of W/L=4/2 = 25 uA from VBN; L=2 for output resistance; Vds ~0.1 V over Vdsat, set by XN} 2460 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MNC1 W=4 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l61 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2420 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -300 0 0 {name=l63 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2420 -300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {CMFB sink: 3 units = 15 uA from CMC; only part of the sink, which sets the CM loop gain (CM loop unity gain ~13 MHz, DM ~27 MHz)} 2460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MNS2 W=4 L=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l65 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2420 -70 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -100 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 -100 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {fixed sink, OUTP side: as MNS1} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNC2 W=4 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l69 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2420 130 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 100 0 0 {name=l71 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2420 100 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {CMFB sink, OUTP side: as MNC1} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNK1 W=24 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2420 330 0 0 {name=l74 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2380 300 0 0 {name=l75 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2420 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {NMOS cascode: W/L=24/2.0 at 10 uA: gm/gds ~150 for gain, Vdsat ~0.13 V so OUTN reaches 0.55 V at ss 125 C; folding-node pole far above the loop unity gain} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MNK2 W=24 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2420 530 0 0 {name=l78 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2380 500 0 0 {name=l79 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2420 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {NMOS cascode, OUTP side: as MNK1} 2460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 700 0 0 {name=MPK1 W=32 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l81 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2420 730 0 0 {name=l82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2380 700 0 0 {name=l83 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2420 700 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {PMOS cascode: lvt (its gate bias fits below VDDA at 1.62 V), W/L=32/2.0 at 10 uA: gm/gds ~130, Vdsat ~0.18 V so OUTN reaches 1.05 V at 1.62 V} 2460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MPK2 W=32 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l85 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2420 930 0 0 {name=l86 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 900 0 0 {name=l87 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2420 900 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {PMOS cascode, OUTP side: as MPK1} 2460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -900 0 0 {name=CC1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -930 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4800 -870 0 0 {name=l90 sig_type=std_logic lab=CMC}
T {CMFB sense cap OUTP->CMC ~35 fF: small beside the 0.46 pF output load; with the ~0.27 pF of sink gates on CMC the sensed CM reaches CMC at about 1/3 (sets the CM loop gain)} 4860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -700 0 0 {name=CC2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -730 0 0 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4800 -670 0 0 {name=l92 sig_type=std_logic lab=CMC}
T {CMFB sense cap OUTN->CMC: as CC1} 4860 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -500 0 0 {name=CR1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -530 0 0 {name=l93 sig_type=std_logic lab=RP}
C {lab_pin.sym} 4800 -470 0 0 {name=l94 sig_type=std_logic lab=RC1}
T {CMFB refresh cap ~35 fF: charged to VCM-VBN on P1, in parallel with CC1 on P2; Cr = Cc: the CM error shrinks by about half each cycle} 4860 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -300 0 0 {name=CR2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -330 0 0 {name=l95 sig_type=std_logic lab=RN}
C {lab_pin.sym} 4800 -270 0 0 {name=l96 sig_type=std_logic lab=RC2}
T {CMFB refresh cap, OUTN side: as CR1} 4860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -100 0 0 {name=SR1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 0 {name=l97 sig_type=std_logic lab=RP}
C {lab_pin.sym} 4820 -70 0 0 {name=l98 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4780 -100 0 0 {name=l99 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4820 -100 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 -100 0 0 {name=SR1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 -130 0 0 {name=l101 sig_type=std_logic lab=RP}
C {lab_pin.sym} 4940 -70 0 0 {name=l102 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4900 -100 0 0 {name=l103 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4940 -100 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {P1: refresh cap 1 output plate to VCM. CMFB switch: lvt TG (mid-rail levels), minimum size: only ~35 fF to charge in a half cycle} 5000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 100 0 0 {name=SR2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 70 0 0 {name=l105 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 4820 130 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4780 100 0 0 {name=l107 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4820 100 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 100 0 0 {name=SR2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 70 0 0 {name=l109 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 4940 130 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4900 100 0 0 {name=l111 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4940 100 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {P1: refresh cap 1 control plate to VBN} 5000 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 300 0 0 {name=SR3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l113 sig_type=std_logic lab=RN}
C {lab_pin.sym} 4820 330 0 0 {name=l114 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4780 300 0 0 {name=l115 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4820 300 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 300 0 0 {name=SR3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 270 0 0 {name=l117 sig_type=std_logic lab=RN}
C {lab_pin.sym} 4940 330 0 0 {name=l118 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4900 300 0 0 {name=l119 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4940 300 0 0 {name=l120 sig_type=std_logic lab=VDDA}
T {P1: refresh cap 2 output plate to VCM} 5000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 500 0 0 {name=SR4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 470 0 0 {name=l121 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 4820 530 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4780 500 0 0 {name=l123 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4820 500 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 500 0 0 {name=SR4P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 470 0 0 {name=l125 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 4940 530 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4900 500 0 0 {name=l127 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4940 500 0 0 {name=l128 sig_type=std_logic lab=VDDA}
T {P1: refresh cap 2 control plate to VBN} 5000 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 700 0 0 {name=SA1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=l129 sig_type=std_logic lab=RP}
C {lab_pin.sym} 4820 730 0 0 {name=l130 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4780 700 0 0 {name=l131 sig_type=std_logic lab=P2}
C {lab_pin.sym} 4820 700 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 700 0 0 {name=SA1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 670 0 0 {name=l133 sig_type=std_logic lab=RP}
C {lab_pin.sym} 4940 730 0 0 {name=l134 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4900 700 0 0 {name=l135 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 4940 700 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {P2: refresh cap 1 to OUTP} 5000 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 900 0 0 {name=SA2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 870 0 0 {name=l137 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 4820 930 0 0 {name=l138 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4780 900 0 0 {name=l139 sig_type=std_logic lab=P2}
C {lab_pin.sym} 4820 900 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 900 0 0 {name=SA2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 870 0 0 {name=l141 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 4940 930 0 0 {name=l142 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4900 900 0 0 {name=l143 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 4940 900 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {P2: refresh cap 1 to CMC} 5000 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1100 0 0 {name=SA3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 0 {name=l145 sig_type=std_logic lab=RN}
C {lab_pin.sym} 4820 1130 0 0 {name=l146 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4780 1100 0 0 {name=l147 sig_type=std_logic lab=P2}
C {lab_pin.sym} 4820 1100 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 1100 0 0 {name=SA3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 1070 0 0 {name=l149 sig_type=std_logic lab=RN}
C {lab_pin.sym} 4940 1130 0 0 {name=l150 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4900 1100 0 0 {name=l151 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 4940 1100 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {P2: refresh cap 2 to OUTN} 5000 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1300 0 0 {name=SA4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 1270 0 0 {name=l153 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 4820 1330 0 0 {name=l154 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4780 1300 0 0 {name=l155 sig_type=std_logic lab=P2}
C {lab_pin.sym} 4820 1300 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 1300 0 0 {name=SA4P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4940 1270 0 0 {name=l157 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 4940 1330 0 0 {name=l158 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4900 1300 0 0 {name=l159 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 4940 1300 0 0 {name=l160 sig_type=std_logic lab=VDDA}
T {P2: refresh cap 2 to CMC} 5000 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -900 0 0 {name=SON W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -930 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 7620 -870 0 0 {name=l162 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 7580 -900 0 0 {name=l163 sig_type=std_logic lab=P1}
C {lab_pin.sym} 7620 -900 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7720 -900 0 0 {name=SOP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7740 -930 0 0 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 7740 -870 0 0 {name=l166 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 7700 -900 0 0 {name=l167 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 7740 -900 0 0 {name=l168 sig_type=std_logic lab=VDDA}
T {P1: output reset, OUTP to OUTN, so the open-loop OTA does not rail while its stage samples; W=1: the output difference stays below 0.1 mV on P1 (step runs)} 7800 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -700 0 0 {name=SW1N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -730 0 0 {name=l169 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 7620 -670 0 0 {name=l170 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 7580 -700 0 0 {name=l171 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 7620 -700 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7720 -700 0 0 {name=SW1P W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7740 -730 0 0 {name=l173 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 7740 -670 0 0 {name=l174 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 7700 -700 0 0 {name=l175 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 7740 -700 0 0 {name=l176 sig_type=std_logic lab=VDDA}
T {WAKE: OUTP (sense plates) preset to VCM. The OTA is biased meanwhile and pushes its CM imbalance current through this TG: at minimum size the preset sat 0.1 V high at ss -40 C, at 2/4 um it ends within 10 mV of VCM at all five corners} 7800 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -500 0 0 {name=SW2N W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -530 0 0 {name=l177 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 7620 -470 0 0 {name=l178 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 7580 -500 0 0 {name=l179 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 7620 -500 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7720 -500 0 0 {name=SW2P W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7740 -530 0 0 {name=l181 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 7740 -470 0 0 {name=l182 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 7700 -500 0 0 {name=l183 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 7740 -500 0 0 {name=l184 sig_type=std_logic lab=VDDA}
T {WAKE: OUTN preset to VCM, as SW1} 7800 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 -300 0 0 {name=SW3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 -330 0 0 {name=l185 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 7620 -270 0 0 {name=l186 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7580 -300 0 0 {name=l187 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 7620 -300 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7720 -300 0 0 {name=SW3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7740 -330 0 0 {name=l189 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 7740 -270 0 0 {name=l190 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7700 -300 0 0 {name=l191 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 7740 -300 0 0 {name=l192 sig_type=std_logic lab=VDDA}
T {WAKE: CMC (control plates) preset to VBN, the level the CMFB settles at} 7800 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 -100 0 0 {name=MWN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 -130 0 0 {name=l193 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 7620 -70 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7580 -100 0 0 {name=l195 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 7620 -100 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {WAKE inverter (WAKEB): drives four TG gates, speed no matter; L=0.5 for low leakage} 7660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 100 0 0 {name=MWP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 70 0 0 {name=l197 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7620 130 0 0 {name=l198 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 7580 100 0 0 {name=l199 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 7620 100 0 0 {name=l200 sig_type=std_logic lab=VDDA}
T {L=1: off while asleep (WAKE high); at L=0.15 it leaked 0.15 uA at ff 125 C} 7660 80 0 0 0.2 0.2 {}
