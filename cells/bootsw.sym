v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUTF dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=P1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=P1B dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {IN} -75 -45 0 0 0.15 0.15 {}
T {OUTS} 45 -45 0 0 0.15 0.15 {}
T {OUTF} 45 -5 0 0 0.15 0.15 {}
T {P1} -75 -5 0 0 0.15 0.15 {}
T {P1B} -75 35 0 0 0.15 0.15 {}
T {VDDA} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 15 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
