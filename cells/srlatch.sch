v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=RAWP}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=RAWN}
C {opin.sym} -600 -620 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -580 0 0 {name=p6 lab=OUTN}
T {srlatch: flash comparator decision latch} -600 -1000 0 0 0.35 0.35 {}
T {RAWP/RAWN are a StrongARM's raw outputs, both high in reset, one falling on a decision: OUTP = 1 after RAWN fell, OUTN = 1 after RAWP fell, kept while both are high.} -600 -960 0 0 0.25 0.25 {}
T {Detector inverters first, so that the raw nodes see a fixed load whatever the latch holds (no history in the threshold).} -600 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=M14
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
C {lab_pin.sym} 1820 -470 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 1820 -410 0 1 {name=l69 lab=AN}
C {lab_pin.sym} 1780 -440 0 0 {name=l70 lab=RAWN}
C {lab_pin.sym} 1820 -440 0 1 {name=l71 lab=VDDA}
T {M14: AN = !RAWN. detector inverter n 0.84/0.15, p 0.42/1.0: switching threshold 0.61 to 0.70 V over corners, below the losing raw node's common-mode dip (0.72 to 0.9 V near threshold), so only a real decision toggles it; its load on RAWP/RAWN does not depend on the latch state (no hysteresis)} 1890 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -320 0 0 {name=M15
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
C {lab_pin.sym} 1820 -350 0 1 {name=l72 lab=AN}
C {lab_pin.sym} 1820 -290 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1780 -320 0 0 {name=l74 lab=RAWN}
C {lab_pin.sym} 1820 -320 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M16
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
C {lab_pin.sym} 1820 -230 0 1 {name=l76 lab=VDDA}
C {lab_pin.sym} 1820 -170 0 1 {name=l77 lab=AP}
C {lab_pin.sym} 1780 -200 0 0 {name=l78 lab=RAWP}
C {lab_pin.sym} 1820 -200 0 1 {name=l79 lab=VDDA}
T {M16: AP = !RAWP, twin of M14/M15} 1890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=M17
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
C {lab_pin.sym} 1820 -110 0 1 {name=l80 lab=AP}
C {lab_pin.sym} 1820 -50 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1780 -80 0 0 {name=l82 lab=RAWP}
C {lab_pin.sym} 1820 -80 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M18
L=0.35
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
C {lab_pin.sym} 1820 70 0 1 {name=l84 lab=VDDA}
C {lab_pin.sym} 1820 130 0 1 {name=l85 lab=SN}
C {lab_pin.sym} 1780 100 0 0 {name=l86 lab=AN}
C {lab_pin.sym} 1820 100 0 1 {name=l87 lab=VDDA}
T {M18: SR latch: OUTN = NOR(AN, OUTP), OUTP = NOR(AP, OUTN); a NOR latch on the inverted raw nodes is the NAND SR latch on RAWN/RAWP; minimum devices (n 0.42/0.15, p 0.42/0.35, leakage)} 1890 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M19
L=0.35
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
C {lab_pin.sym} 1820 190 0 1 {name=l88 lab=SN}
C {lab_pin.sym} 1820 250 0 1 {name=l89 lab=OUTN}
C {lab_pin.sym} 1780 220 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1820 220 0 1 {name=l91 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 340 0 0 {name=M20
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
C {lab_pin.sym} 1820 310 0 1 {name=l92 lab=OUTN}
C {lab_pin.sym} 1820 370 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1780 340 0 0 {name=l94 lab=AN}
C {lab_pin.sym} 1820 340 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=M21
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
C {lab_pin.sym} 1820 430 0 1 {name=l96 lab=OUTN}
C {lab_pin.sym} 1820 490 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1780 460 0 0 {name=l98 lab=OUTP}
C {lab_pin.sym} 1820 460 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M22
L=0.35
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
C {lab_pin.sym} 1820 570 0 1 {name=l100 lab=VDDA}
C {lab_pin.sym} 1820 630 0 1 {name=l101 lab=SP}
C {lab_pin.sym} 1780 600 0 0 {name=l102 lab=AP}
C {lab_pin.sym} 1820 600 0 1 {name=l103 lab=VDDA}
T {M22: OUTP = NOR(AP, OUTN), as M18..M21} 1890 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M23
L=0.35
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
C {lab_pin.sym} 1820 690 0 1 {name=l104 lab=SP}
C {lab_pin.sym} 1820 750 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 1780 720 0 0 {name=l106 lab=OUTN}
C {lab_pin.sym} 1820 720 0 1 {name=l107 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=M24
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
C {lab_pin.sym} 1820 810 0 1 {name=l108 lab=OUTP}
C {lab_pin.sym} 1820 870 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1780 840 0 0 {name=l110 lab=AP}
C {lab_pin.sym} 1820 840 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M25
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
C {lab_pin.sym} 1820 930 0 1 {name=l112 lab=OUTP}
C {lab_pin.sym} 1820 990 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1780 960 0 0 {name=l114 lab=OUTN}
C {lab_pin.sym} 1820 960 0 1 {name=l115 lab=VSS}
