v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -1200 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -800 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -1120 0 0 {name=p3 lab=CLKC}
C {ipin.sym} -800 -1080 0 0 {name=p4 lab=P2}
C {ipin.sym} -800 -1040 0 0 {name=p5 lab=P2B}
C {ipin.sym} -800 -1000 0 0 {name=p6 lab=DL}
C {ipin.sym} -800 -960 0 0 {name=p7 lab=RAWPH}
C {ipin.sym} -800 -920 0 0 {name=p8 lab=RAWNH}
C {ipin.sym} -800 -880 0 0 {name=p9 lab=RAWPL}
C {ipin.sym} -800 -840 0 0 {name=p10 lab=RAWNL}
C {opin.sym} -800 -760 0 0 {name=p11 lab=DP}
C {opin.sym} -800 -720 0 0 {name=p12 lab=DPB}
C {opin.sym} -800 -680 0 0 {name=p13 lab=DM}
C {opin.sym} -800 -640 0 0 {name=p14 lab=DMB}
C {opin.sym} -800 -600 0 0 {name=p15 lab=DZ}
C {opin.sym} -800 -560 0 0 {name=p16 lab=DZB}
C {opin.sym} -800 -520 0 0 {name=p17 lab=BH}
C {opin.sym} -800 -480 0 0 {name=p18 lab=BL}
T {stagelogic: decision gating, freeze and code latches (DR-4)} -800 -1600 0 0 0.22 0.22 {}
T {above_X = !RAWNX (AH, AL); below_X = !RAWPX (BLWH, BLWL): one inverter on every raw node, so both sides of a comparator see equal load.} -800 -1570 0 0 0.22 0.22 {}
T {NDH = NOR(AH, BLWH) = !decided_H;  NDL likewise;  BOTH = NOR(NDH, NDL) = decided_H & decided_L.} -800 -1540 0 0 0.22 0.22 {}
T {FRZB = OAI21 = !(CLKC & (DL | BOTH)) = !FROZEN: set by both decisions or the deadline while CLKC is high, cleared by CLKC low.} -800 -1510 0 0 0.22 0.22 {}
T {ENB = NAND(CLKC, FRZB), EN = !ENB: the code latches are transparent from CLKC rising until FROZEN, then hold until the next CLKC rise.} -800 -1480 0 0 0.22 0.22 {}
T {Code latch X: TG(EN) from A_XB = !above_X to node X_X, B_X = !X_X, YX = !B_X, TG(ENB) from YX back to X_X. Undecided: above_X = 0.} -800 -1450 0 0 0.22 0.22 {}
T {G = NOR(P2B, FRZB) = P2 & FROZEN.  DPB = NAND3(G, BH, BL); DMB = NAND3(G, !BH, !BL); DZB = !(G & (BH & !BL | !BH & BL)); DP, DM, DZ their inverses.} -800 -1420 0 0 0.22 0.22 {}
T {For the three codes that occur (BH BL = 11, 01, 00) this is DR-4's gating exactly (DP = G&BH, DM = G&!BL, DZ = G&BL&!BH). For BH BL = 10} -800 -1390 0 0 0.22 0.22 {}
T {(H past +125 mV while L undecided at the deadline; no real input does this) that gating would close DP and DM together and short VREFP} -800 -1360 0 0 0.22 0.22 {}
T {to VREFN; here it gives DZ, so exactly one of DP, DM, DZ closes and it always equals the code d = BH + BL.} -800 -1330 0 0 0.22 0.22 {}
T {P2 itself is not used inside (P2B carries the phase); it stays a port for the stage netlist.} -800 -1300 0 0 0.22 0.22 {}
T {Sizes: raw-node detectors n 0.84/0.15, p 0.42/1.0 (low threshold); else every nmos W=0.42 L=0.15, every pmos W=0.84 L=0.35 (leakage at ff 125 C). Outputs drive about 20 fF TG gates:} -800 -1270 0 0 0.22 0.22 {}
T {the slowest output inverter (pmos 0.84/0.35) swings 20 fF in well under 1 ns, so minimum devices suffice.} -800 -1240 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=IAHp
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1030 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 -970 0 1 {name=l20 lab=AH}
C {lab_pin.sym} -20 -1000 0 0 {name=l21 lab=RAWNH}
C {lab_pin.sym} 20 -1000 0 1 {name=l22 lab=VDDA}
T {IAHp: above_H = !RAWNH; detector n 0.84/0.15, p 0.42/1.0: switching threshold 0.61 to 0.70 V over corners, below the losing raw node's dip (0.72 to 0.9 V near threshold), as the comparator's own detectors} 90 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -880 0 0 {name=IAHn
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -910 0 1 {name=l23 lab=AH}
C {lab_pin.sym} 20 -850 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 -880 0 0 {name=l25 lab=RAWNH}
C {lab_pin.sym} 20 -880 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=IBHp
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 -670 0 1 {name=l28 lab=BLWH}
C {lab_pin.sym} -20 -700 0 0 {name=l29 lab=RAWPH}
C {lab_pin.sym} 20 -700 0 1 {name=l30 lab=VDDA}
T {IBHp: below_H = !RAWPH, twin of IAH} 90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=IBHn
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -610 0 1 {name=l31 lab=BLWH}
C {lab_pin.sym} 20 -550 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -20 -580 0 0 {name=l33 lab=RAWPH}
C {lab_pin.sym} 20 -580 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=IALp
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 -370 0 1 {name=l36 lab=AL}
C {lab_pin.sym} -20 -400 0 0 {name=l37 lab=RAWNL}
C {lab_pin.sym} 20 -400 0 1 {name=l38 lab=VDDA}
T {IALp: above_L = !RAWNL, as IAH} 90 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=IALn
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -310 0 1 {name=l39 lab=AL}
C {lab_pin.sym} 20 -250 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -20 -280 0 0 {name=l41 lab=RAWNL}
C {lab_pin.sym} 20 -280 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=IBLp
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 20 -70 0 1 {name=l44 lab=BLWL}
C {lab_pin.sym} -20 -100 0 0 {name=l45 lab=RAWPL}
C {lab_pin.sym} 20 -100 0 1 {name=l46 lab=VDDA}
T {IBLp: below_L = !RAWPL, as IAH} 90 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=IBLn
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -10 0 1 {name=l47 lab=BLWL}
C {lab_pin.sym} 20 50 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -20 20 0 0 {name=l49 lab=RAWPL}
C {lab_pin.sym} 20 20 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=NDHp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 20 230 0 1 {name=l52 lab=NDH_s0}
C {lab_pin.sym} -20 200 0 0 {name=l53 lab=AH}
C {lab_pin.sym} 20 200 0 1 {name=l54 lab=VDDA}
T {NDHp0: NDH = !decided_H} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=NDHp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l55 lab=NDH_s0}
C {lab_pin.sym} 220 230 0 1 {name=l56 lab=NDH}
C {lab_pin.sym} 180 200 0 0 {name=l57 lab=BLWH}
C {lab_pin.sym} 220 200 0 1 {name=l58 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=NDHn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l59 lab=NDH}
C {lab_pin.sym} 20 350 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l61 lab=AH}
C {lab_pin.sym} 20 320 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=NDHn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l63 lab=NDH}
C {lab_pin.sym} 220 350 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 180 320 0 0 {name=l65 lab=BLWH}
C {lab_pin.sym} 220 320 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=NDLp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 530 0 1 {name=l68 lab=NDL_s0}
C {lab_pin.sym} -20 500 0 0 {name=l69 lab=AL}
C {lab_pin.sym} 20 500 0 1 {name=l70 lab=VDDA}
T {NDLp0: NDL = !decided_L} 90 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=NDLp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 1 {name=l71 lab=NDL_s0}
C {lab_pin.sym} 220 530 0 1 {name=l72 lab=NDL}
C {lab_pin.sym} 180 500 0 0 {name=l73 lab=BLWL}
C {lab_pin.sym} 220 500 0 1 {name=l74 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=NDLn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 1 {name=l75 lab=NDL}
C {lab_pin.sym} 20 650 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -20 620 0 0 {name=l77 lab=AL}
C {lab_pin.sym} 20 620 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=NDLn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 590 0 1 {name=l79 lab=NDL}
C {lab_pin.sym} 220 650 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 180 620 0 0 {name=l81 lab=BLWL}
C {lab_pin.sym} 220 620 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=BOTHp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 20 830 0 1 {name=l84 lab=BOTH_s0}
C {lab_pin.sym} -20 800 0 0 {name=l85 lab=NDH}
C {lab_pin.sym} 20 800 0 1 {name=l86 lab=VDDA}
T {BOTHp0: BOTH = decided_H & decided_L} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=BOTHp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=l87 lab=BOTH_s0}
C {lab_pin.sym} 220 830 0 1 {name=l88 lab=BOTH}
C {lab_pin.sym} 180 800 0 0 {name=l89 lab=NDL}
C {lab_pin.sym} 220 800 0 1 {name=l90 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=BOTHn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 890 0 1 {name=l91 lab=BOTH}
C {lab_pin.sym} 20 950 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} -20 920 0 0 {name=l93 lab=NDH}
C {lab_pin.sym} 20 920 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=BOTHn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 890 0 1 {name=l95 lab=BOTH}
C {lab_pin.sym} 220 950 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 180 920 0 0 {name=l97 lab=NDL}
C {lab_pin.sym} 220 920 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=FRZpa
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 1130 0 1 {name=l100 lab=FRZB}
C {lab_pin.sym} -20 1100 0 0 {name=l101 lab=CLKC}
C {lab_pin.sym} 20 1100 0 1 {name=l102 lab=VDDA}
T {FRZpa: FRZB = !FROZEN = !(CLKC & (DL | BOTH))} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=FRZpb1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1070 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 220 1130 0 1 {name=l104 lab=FRZ_p}
C {lab_pin.sym} 180 1100 0 0 {name=l105 lab=DL}
C {lab_pin.sym} 220 1100 0 1 {name=l106 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=FRZpb2
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 1 {name=l107 lab=FRZ_p}
C {lab_pin.sym} 420 1130 0 1 {name=l108 lab=FRZB}
C {lab_pin.sym} 380 1100 0 0 {name=l109 lab=BOTH}
C {lab_pin.sym} 420 1100 0 1 {name=l110 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=FRZna
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1190 0 1 {name=l111 lab=FRZB}
C {lab_pin.sym} 20 1250 0 1 {name=l112 lab=FRZ_n}
C {lab_pin.sym} -20 1220 0 0 {name=l113 lab=CLKC}
C {lab_pin.sym} 20 1220 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=FRZnb1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1190 0 1 {name=l115 lab=FRZ_n}
C {lab_pin.sym} 220 1250 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 180 1220 0 0 {name=l117 lab=DL}
C {lab_pin.sym} 220 1220 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1220 0 0 {name=FRZnb2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1190 0 1 {name=l119 lab=FRZ_n}
C {lab_pin.sym} 420 1250 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 380 1220 0 0 {name=l121 lab=BOTH}
C {lab_pin.sym} 420 1220 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=ENBp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -1030 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 720 -970 0 1 {name=l124 lab=ENB}
C {lab_pin.sym} 680 -1000 0 0 {name=l125 lab=CLKC}
C {lab_pin.sym} 720 -1000 0 1 {name=l126 lab=VDDA}
T {ENBp0: ENB = !(CLKC & !FROZEN)} 790 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=ENBp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -1030 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 920 -970 0 1 {name=l128 lab=ENB}
C {lab_pin.sym} 880 -1000 0 0 {name=l129 lab=FRZB}
C {lab_pin.sym} 920 -1000 0 1 {name=l130 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 -880 0 0 {name=ENBn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -910 0 1 {name=l131 lab=ENB}
C {lab_pin.sym} 720 -850 0 1 {name=l132 lab=ENB_s0}
C {lab_pin.sym} 680 -880 0 0 {name=l133 lab=CLKC}
C {lab_pin.sym} 720 -880 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -880 0 0 {name=ENBn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -910 0 1 {name=l135 lab=ENB_s0}
C {lab_pin.sym} 920 -850 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 880 -880 0 0 {name=l137 lab=FRZB}
C {lab_pin.sym} 920 -880 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=IENp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -730 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 720 -670 0 1 {name=l140 lab=EN}
C {lab_pin.sym} 680 -700 0 0 {name=l141 lab=ENB}
C {lab_pin.sym} 720 -700 0 1 {name=l142 lab=VDDA}
T {IENp: EN: latches transparent} 790 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -580 0 0 {name=IENn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -610 0 1 {name=l143 lab=EN}
C {lab_pin.sym} 720 -550 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 680 -580 0 0 {name=l145 lab=ENB}
C {lab_pin.sym} 720 -580 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=IAHBp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 720 -370 0 1 {name=l148 lab=AHB}
C {lab_pin.sym} 680 -400 0 0 {name=l149 lab=AH}
C {lab_pin.sym} 720 -400 0 1 {name=l150 lab=VDDA}
T {IAHBp: AHB = !above_H: buffers the latch input, so the latch node's charge at CLKC rise does not kick AH and, through the detector, RAWNH} 790 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=IAHBn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -310 0 1 {name=l151 lab=AHB}
C {lab_pin.sym} 720 -250 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 680 -280 0 0 {name=l153 lab=AH}
C {lab_pin.sym} 720 -280 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=TIHn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=l155 lab=XH}
C {lab_pin.sym} 720 -70 0 1 {name=l156 lab=AHB}
C {lab_pin.sym} 680 -100 0 0 {name=l157 lab=EN}
C {lab_pin.sym} 720 -100 0 1 {name=l158 lab=VSS}
T {TIHn: code latch H: input TG, open while EN} 790 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 20 0 0 {name=TIHp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -10 0 1 {name=l159 lab=AHB}
C {lab_pin.sym} 720 50 0 1 {name=l160 lab=XH}
C {lab_pin.sym} 680 20 0 0 {name=l161 lab=ENB}
C {lab_pin.sym} 720 20 0 1 {name=l162 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=IBHOp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 720 230 0 1 {name=l164 lab=BH}
C {lab_pin.sym} 680 200 0 0 {name=l165 lab=XH}
C {lab_pin.sym} 720 200 0 1 {name=l166 lab=VDDA}
T {IBHOp: BH = !XH, output} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=IBHOn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 290 0 1 {name=l167 lab=BH}
C {lab_pin.sym} 720 350 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 680 320 0 0 {name=l169 lab=XH}
C {lab_pin.sym} 720 320 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=IYHp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 470 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 720 530 0 1 {name=l172 lab=YH}
C {lab_pin.sym} 680 500 0 0 {name=l173 lab=BH}
C {lab_pin.sym} 720 500 0 1 {name=l174 lab=VDDA}
T {IYHp: YH = !BH, feedback} 790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=IYHn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 590 0 1 {name=l175 lab=YH}
C {lab_pin.sym} 720 650 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 680 620 0 0 {name=l177 lab=BH}
C {lab_pin.sym} 720 620 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=TFHn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 770 0 1 {name=l179 lab=XH}
C {lab_pin.sym} 720 830 0 1 {name=l180 lab=YH}
C {lab_pin.sym} 680 800 0 0 {name=l181 lab=ENB}
C {lab_pin.sym} 720 800 0 1 {name=l182 lab=VSS}
T {TFHn: code latch H: feedback TG, closed while EN is low} 790 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 920 0 0 {name=TFHp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 890 0 1 {name=l183 lab=YH}
C {lab_pin.sym} 720 950 0 1 {name=l184 lab=XH}
C {lab_pin.sym} 680 920 0 0 {name=l185 lab=EN}
C {lab_pin.sym} 720 920 0 1 {name=l186 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=IALBp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1070 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 720 1130 0 1 {name=l188 lab=ALB}
C {lab_pin.sym} 680 1100 0 0 {name=l189 lab=AL}
C {lab_pin.sym} 720 1100 0 1 {name=l190 lab=VDDA}
T {IALBp: ALB = !above_L, as IAHB} 790 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1220 0 0 {name=IALBn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1190 0 1 {name=l191 lab=ALB}
C {lab_pin.sym} 720 1250 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 680 1220 0 0 {name=l193 lab=AL}
C {lab_pin.sym} 720 1220 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1000 0 0 {name=TILn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -1030 0 1 {name=l195 lab=XL}
C {lab_pin.sym} 1420 -970 0 1 {name=l196 lab=ALB}
C {lab_pin.sym} 1380 -1000 0 0 {name=l197 lab=EN}
C {lab_pin.sym} 1420 -1000 0 1 {name=l198 lab=VSS}
T {TILn: code latch L: input TG} 1490 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -880 0 0 {name=TILp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -910 0 1 {name=l199 lab=ALB}
C {lab_pin.sym} 1420 -850 0 1 {name=l200 lab=XL}
C {lab_pin.sym} 1380 -880 0 0 {name=l201 lab=ENB}
C {lab_pin.sym} 1420 -880 0 1 {name=l202 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=IBLOp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -730 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 1420 -670 0 1 {name=l204 lab=BL}
C {lab_pin.sym} 1380 -700 0 0 {name=l205 lab=XL}
C {lab_pin.sym} 1420 -700 0 1 {name=l206 lab=VDDA}
T {IBLOp: BL = !XL, output} 1490 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -580 0 0 {name=IBLOn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -610 0 1 {name=l207 lab=BL}
C {lab_pin.sym} 1420 -550 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1380 -580 0 0 {name=l209 lab=XL}
C {lab_pin.sym} 1420 -580 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=IYLp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 1420 -370 0 1 {name=l212 lab=YL}
C {lab_pin.sym} 1380 -400 0 0 {name=l213 lab=BL}
C {lab_pin.sym} 1420 -400 0 1 {name=l214 lab=VDDA}
T {IYLp: YL = !BL, feedback} 1490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=IYLn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -310 0 1 {name=l215 lab=YL}
C {lab_pin.sym} 1420 -250 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1380 -280 0 0 {name=l217 lab=BL}
C {lab_pin.sym} 1420 -280 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=TFLn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l219 lab=XL}
C {lab_pin.sym} 1420 -70 0 1 {name=l220 lab=YL}
C {lab_pin.sym} 1380 -100 0 0 {name=l221 lab=ENB}
C {lab_pin.sym} 1420 -100 0 1 {name=l222 lab=VSS}
T {TFLn: code latch L: feedback TG} 1490 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 20 0 0 {name=TFLp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -10 0 1 {name=l223 lab=YL}
C {lab_pin.sym} 1420 50 0 1 {name=l224 lab=XL}
C {lab_pin.sym} 1380 20 0 0 {name=l225 lab=EN}
C {lab_pin.sym} 1420 20 0 1 {name=l226 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Gp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l227 lab=VDDA}
C {lab_pin.sym} 1420 230 0 1 {name=l228 lab=G_s0}
C {lab_pin.sym} 1380 200 0 0 {name=l229 lab=P2B}
C {lab_pin.sym} 1420 200 0 1 {name=l230 lab=VDDA}
T {Gp0: G = P2 & FROZEN: no DAC switch closes before the freeze} 1490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=Gp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l231 lab=G_s0}
C {lab_pin.sym} 1620 230 0 1 {name=l232 lab=G}
C {lab_pin.sym} 1580 200 0 0 {name=l233 lab=FRZB}
C {lab_pin.sym} 1620 200 0 1 {name=l234 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Gn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 290 0 1 {name=l235 lab=G}
C {lab_pin.sym} 1420 350 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1380 320 0 0 {name=l237 lab=P2B}
C {lab_pin.sym} 1420 320 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=Gn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 290 0 1 {name=l239 lab=G}
C {lab_pin.sym} 1620 350 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 1580 320 0 0 {name=l241 lab=FRZB}
C {lab_pin.sym} 1620 320 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=DPBp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 1 {name=l243 lab=VDDA}
C {lab_pin.sym} 1420 530 0 1 {name=l244 lab=DPB}
C {lab_pin.sym} 1380 500 0 0 {name=l245 lab=G}
C {lab_pin.sym} 1420 500 0 1 {name=l246 lab=VDDA}
T {DPBp0: DP = G & BH & BL} 1490 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=DPBp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 470 0 1 {name=l247 lab=VDDA}
C {lab_pin.sym} 1620 530 0 1 {name=l248 lab=DPB}
C {lab_pin.sym} 1580 500 0 0 {name=l249 lab=BH}
C {lab_pin.sym} 1620 500 0 1 {name=l250 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=DPBp2
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 470 0 1 {name=l251 lab=VDDA}
C {lab_pin.sym} 1820 530 0 1 {name=l252 lab=DPB}
C {lab_pin.sym} 1780 500 0 0 {name=l253 lab=BL}
C {lab_pin.sym} 1820 500 0 1 {name=l254 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 620 0 0 {name=DPBn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 590 0 1 {name=l255 lab=DPB}
C {lab_pin.sym} 1420 650 0 1 {name=l256 lab=DPB_s0}
C {lab_pin.sym} 1380 620 0 0 {name=l257 lab=G}
C {lab_pin.sym} 1420 620 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=DPBn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 590 0 1 {name=l259 lab=DPB_s0}
C {lab_pin.sym} 1620 650 0 1 {name=l260 lab=DPB_s1}
C {lab_pin.sym} 1580 620 0 0 {name=l261 lab=BH}
C {lab_pin.sym} 1620 620 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 620 0 0 {name=DPBn2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 590 0 1 {name=l263 lab=DPB_s1}
C {lab_pin.sym} 1820 650 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 1780 620 0 0 {name=l265 lab=BL}
C {lab_pin.sym} 1820 620 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=IDPp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 1 {name=l267 lab=VDDA}
C {lab_pin.sym} 1420 830 0 1 {name=l268 lab=DP}
C {lab_pin.sym} 1380 800 0 0 {name=l269 lab=DPB}
C {lab_pin.sym} 1420 800 0 1 {name=l270 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=IDPn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 890 0 1 {name=l271 lab=DP}
C {lab_pin.sym} 1420 950 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 1380 920 0 0 {name=l273 lab=DPB}
C {lab_pin.sym} 1420 920 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=DMBp0
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1070 0 1 {name=l275 lab=VDDA}
C {lab_pin.sym} 1420 1130 0 1 {name=l276 lab=DMB}
C {lab_pin.sym} 1380 1100 0 0 {name=l277 lab=G}
C {lab_pin.sym} 1420 1100 0 1 {name=l278 lab=VDDA}
T {DMBp0: DM = G & !BH & !BL} 1490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=DMBp1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1070 0 1 {name=l279 lab=VDDA}
C {lab_pin.sym} 1620 1130 0 1 {name=l280 lab=DMB}
C {lab_pin.sym} 1580 1100 0 0 {name=l281 lab=YH}
C {lab_pin.sym} 1620 1100 0 1 {name=l282 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=DMBp2
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1070 0 1 {name=l283 lab=VDDA}
C {lab_pin.sym} 1820 1130 0 1 {name=l284 lab=DMB}
C {lab_pin.sym} 1780 1100 0 0 {name=l285 lab=YL}
C {lab_pin.sym} 1820 1100 0 1 {name=l286 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1220 0 0 {name=DMBn0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1190 0 1 {name=l287 lab=DMB}
C {lab_pin.sym} 1420 1250 0 1 {name=l288 lab=DMB_s0}
C {lab_pin.sym} 1380 1220 0 0 {name=l289 lab=G}
C {lab_pin.sym} 1420 1220 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1220 0 0 {name=DMBn1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1190 0 1 {name=l291 lab=DMB_s0}
C {lab_pin.sym} 1620 1250 0 1 {name=l292 lab=DMB_s1}
C {lab_pin.sym} 1580 1220 0 0 {name=l293 lab=YH}
C {lab_pin.sym} 1620 1220 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1220 0 0 {name=DMBn2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1190 0 1 {name=l295 lab=DMB_s1}
C {lab_pin.sym} 1820 1250 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 1780 1220 0 0 {name=l297 lab=YL}
C {lab_pin.sym} 1820 1220 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=IDMp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -1030 0 1 {name=l299 lab=VDDA}
C {lab_pin.sym} 2120 -970 0 1 {name=l300 lab=DM}
C {lab_pin.sym} 2080 -1000 0 0 {name=l301 lab=DMB}
C {lab_pin.sym} 2120 -1000 0 1 {name=l302 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -880 0 0 {name=IDMn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -910 0 1 {name=l303 lab=DM}
C {lab_pin.sym} 2120 -850 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 2080 -880 0 0 {name=l305 lab=DMB}
C {lab_pin.sym} 2120 -880 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=DZBpg
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -730 0 1 {name=l307 lab=VDDA}
C {lab_pin.sym} 2120 -670 0 1 {name=l308 lab=DZB}
C {lab_pin.sym} 2080 -700 0 0 {name=l309 lab=G}
C {lab_pin.sym} 2120 -700 0 1 {name=l310 lab=VDDA}
T {DZBpg: DZ = G & (BH ^ BL)} 2190 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=DZBpa1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -730 0 1 {name=l311 lab=VDDA}
C {lab_pin.sym} 2320 -670 0 1 {name=l312 lab=DZB_p}
C {lab_pin.sym} 2280 -700 0 0 {name=l313 lab=BH}
C {lab_pin.sym} 2320 -700 0 1 {name=l314 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=DZBpa2
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -730 0 1 {name=l315 lab=VDDA}
C {lab_pin.sym} 2520 -670 0 1 {name=l316 lab=DZB_p}
C {lab_pin.sym} 2480 -700 0 0 {name=l317 lab=YL}
C {lab_pin.sym} 2520 -700 0 1 {name=l318 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=DZBpb1
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -730 0 1 {name=l319 lab=DZB_p}
C {lab_pin.sym} 2720 -670 0 1 {name=l320 lab=DZB}
C {lab_pin.sym} 2680 -700 0 0 {name=l321 lab=YH}
C {lab_pin.sym} 2720 -700 0 1 {name=l322 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -700 0 0 {name=DZBpb2
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 -730 0 1 {name=l323 lab=DZB_p}
C {lab_pin.sym} 2920 -670 0 1 {name=l324 lab=DZB}
C {lab_pin.sym} 2880 -700 0 0 {name=l325 lab=BL}
C {lab_pin.sym} 2920 -700 0 1 {name=l326 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -580 0 0 {name=DZBng
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -610 0 1 {name=l327 lab=DZB}
C {lab_pin.sym} 2120 -550 0 1 {name=l328 lab=DZB_n}
C {lab_pin.sym} 2080 -580 0 0 {name=l329 lab=G}
C {lab_pin.sym} 2120 -580 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -580 0 0 {name=DZBna1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -610 0 1 {name=l331 lab=DZB_n}
C {lab_pin.sym} 2320 -550 0 1 {name=l332 lab=DZB_na}
C {lab_pin.sym} 2280 -580 0 0 {name=l333 lab=BH}
C {lab_pin.sym} 2320 -580 0 1 {name=l334 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -580 0 0 {name=DZBna2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -610 0 1 {name=l335 lab=DZB_na}
C {lab_pin.sym} 2520 -550 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 2480 -580 0 0 {name=l337 lab=YL}
C {lab_pin.sym} 2520 -580 0 1 {name=l338 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -580 0 0 {name=DZBnb1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -610 0 1 {name=l339 lab=DZB_n}
C {lab_pin.sym} 2720 -550 0 1 {name=l340 lab=DZB_nb}
C {lab_pin.sym} 2680 -580 0 0 {name=l341 lab=YH}
C {lab_pin.sym} 2720 -580 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -580 0 0 {name=DZBnb2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 -610 0 1 {name=l343 lab=DZB_nb}
C {lab_pin.sym} 2920 -550 0 1 {name=l344 lab=VSS}
C {lab_pin.sym} 2880 -580 0 0 {name=l345 lab=BL}
C {lab_pin.sym} 2920 -580 0 1 {name=l346 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=IDZp
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -430 0 1 {name=l347 lab=VDDA}
C {lab_pin.sym} 2120 -370 0 1 {name=l348 lab=DZ}
C {lab_pin.sym} 2080 -400 0 0 {name=l349 lab=DZB}
C {lab_pin.sym} 2120 -400 0 1 {name=l350 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -280 0 0 {name=IDZn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -310 0 1 {name=l351 lab=DZ}
C {lab_pin.sym} 2120 -250 0 1 {name=l352 lab=VSS}
C {lab_pin.sym} 2080 -280 0 0 {name=l353 lab=DZB}
C {lab_pin.sym} 2120 -280 0 1 {name=l354 lab=VSS}
