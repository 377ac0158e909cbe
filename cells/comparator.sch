v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=THP}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=THN}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=CLKC}
C {opin.sym} -600 -420 0 0 {name=p10 lab=RAWP}
C {opin.sym} -600 -380 0 0 {name=p11 lab=RAWN}
T {comparator: StrongARM with signal and threshold pairs} -600 -1000 0 0 0.35 0.35 {}
T {Side A (drain DA) carries I(INP)+I(THN), side B (DB) carries I(INN)+I(THP): RAWN (on DA) falls} -600 -960 0 0 0.25 0.25 {}
T {when (INP-INN) > (THP-THN). CLKC low: RAWP, RAWN, DA, DB precharged to VDDA, tail off, no static current.} -600 -930 0 0 0.25 0.25 {}
T {Raw outputs only: the stage logic reads RAWP/RAWN and holds the code; the flash, which must hold its decisions across the logic's capture edge, adds a latch cell (srlatch) on them.} -600 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.35
W=3.3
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
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=DA}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=TAILS}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VSS}
T {M1: signal +, side A. W=3.3 L=0.35: WL=1.15 um2, kit sigma(Vt) 4.0 mV a device, reaching the input one to one (own tail a pair): 8.0 mV for both pairs by hand; gate load 9.6 fF in evaluation, 0.9 fF in reset (at tt, limit 10 fF)} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2
L=0.35
W=3.3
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
C {lab_pin.sym} 20 90 0 1 {name=l16 lab=DB}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=TAILS}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 120 0 1 {name=l19 lab=VSS}
T {M2: signal -, side B, same size as M1} 90 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3
L=0.35
W=3.3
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
C {lab_pin.sym} 20 210 0 1 {name=l20 lab=DB}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=TAILT}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=THP}
C {lab_pin.sym} 20 240 0 1 {name=l23 lab=VSS}
T {M3: threshold +, side B, same size as M1} 90 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M4
L=0.35
W=3.3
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
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=DA}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=TAILT}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=THN}
C {lab_pin.sym} 20 360 0 1 {name=l27 lab=VSS}
T {M4: threshold -, side A, same size as M1} 90 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M5
L=0.15
W=2.0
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
C {lab_pin.sym} 20 450 0 1 {name=l28 lab=TAILS}
C {lab_pin.sym} 20 510 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l30 lab=CLKC}
C {lab_pin.sym} 20 480 0 1 {name=l31 lab=VSS}
T {M5: signal-pair tail. tail W=2.0 L=0.15, one per pair: with a shared tail the pair at +-125 mV from balance has unequal gm (the 0.7375 V device a third of the 0.8625 V one) and its Vt errors reach the input x1.5; separate equal tails make each pair's current a function of its own differential input alone} 90 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5B
L=0.15
W=2.0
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
C {lab_pin.sym} 20 570 0 1 {name=l32 lab=TAILT}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=CLKC}
C {lab_pin.sym} 20 600 0 1 {name=l35 lab=VSS}
T {M5B: threshold-pair tail, same as M5} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M6
L=0.3
W=2.0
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
C {lab_pin.sym} 20 -230 0 1 {name=l36 lab=RAWN}
C {lab_pin.sym} 20 -170 0 1 {name=l37 lab=DA}
C {lab_pin.sym} -20 -200 0 0 {name=l38 lab=RAWP}
C {lab_pin.sym} 20 -200 0 1 {name=l39 lab=VSS}
T {M6: latch nmos W=2.0 L=0.3: its Vt error reaches the input x0.2 (simulated with a 5 mV gate shift); L above minimum for matching, still deciding in 0.66 ns at ss -40 C (target 10 ns)} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M7
L=0.3
W=2.0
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
C {lab_pin.sym} 20 -350 0 1 {name=l40 lab=RAWP}
C {lab_pin.sym} 20 -290 0 1 {name=l41 lab=DB}
C {lab_pin.sym} -20 -320 0 0 {name=l42 lab=RAWN}
C {lab_pin.sym} 20 -320 0 1 {name=l43 lab=VSS}
T {M7: latch nmos, same as M6} 90 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -440 0 0 {name=M8
L=0.3
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 20 -410 0 1 {name=l45 lab=RAWN}
C {lab_pin.sym} -20 -440 0 0 {name=l46 lab=RAWP}
C {lab_pin.sym} 20 -440 0 1 {name=l47 lab=VDDA}
T {M8: latch pmos W=2.0 L=0.3, hvt (as every pmos of the core): a regular pfet at L=0.15 leaks 0.22 uA/um at ff 125 C, hvt 1.2 nA/um; a 5 mV gate shift moves the threshold by under 0.25 mV (simulated)} 90 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -560 0 0 {name=M9
L=0.3
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -590 0 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 20 -530 0 1 {name=l49 lab=RAWP}
C {lab_pin.sym} -20 -560 0 0 {name=l50 lab=RAWN}
C {lab_pin.sym} 20 -560 0 1 {name=l51 lab=VDDA}
T {M9: latch pmos, same as M8} 90 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -440 0 0 {name=M10
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 -470 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 920 -410 0 1 {name=l53 lab=RAWN}
C {lab_pin.sym} 880 -440 0 0 {name=l54 lab=CLKC}
C {lab_pin.sym} 920 -440 0 1 {name=l55 lab=VDDA}
T {M10: reset W=0.6: precharges its node to VDDA within a few ns of CLKC falling} 990 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -320 0 0 {name=M11
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 -350 0 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 920 -290 0 1 {name=l57 lab=RAWP}
C {lab_pin.sym} 880 -320 0 0 {name=l58 lab=CLKC}
C {lab_pin.sym} 920 -320 0 1 {name=l59 lab=VDDA}
T {M11: reset RAWP, as M10} 990 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -200 0 0 {name=M12
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l60 lab=VDDA}
C {lab_pin.sym} 920 -170 0 1 {name=l61 lab=DA}
C {lab_pin.sym} 880 -200 0 0 {name=l62 lab=CLKC}
C {lab_pin.sym} 920 -200 0 1 {name=l63 lab=VDDA}
T {M12: reset DA: no memory of the last decision} 990 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -80 0 0 {name=M13
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 -110 0 1 {name=l64 lab=VDDA}
C {lab_pin.sym} 920 -50 0 1 {name=l65 lab=DB}
C {lab_pin.sym} 880 -80 0 0 {name=l66 lab=CLKC}
C {lab_pin.sym} 920 -80 0 1 {name=l67 lab=VDDA}
T {M13: reset DB, as M12} 990 -100 0 0 0.2 0.2 {}
