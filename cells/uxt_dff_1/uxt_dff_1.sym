v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CLK dir=in}
L 4 -40 12 -30 20 {}
L 4 -30 20 -40 28 {}
T {CLK} -27 14 0 0 0.2 0.2 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
T {D} -35 -26 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
L 4 20 40 20 60 {}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
L 4 20 -60 20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
T {Q} 25 -26 0 0 0.2 0.2 {}
T {@symname} -35 -75 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
