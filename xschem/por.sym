v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -40 70 -40 70 40 -70 40 -70 -40 {}
L 7 -70 -20 -90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=NB dir=in}
T {NB} -65 -26 0 0 0.2 0.2 {}
L 7 -70 0 -90 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=VDDH dir=inout}
T {VDDH} -65 -6 0 0 0.2 0.2 {}
L 7 -70 20 -90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VSSH dir=inout}
T {VSSH} -65 14 0 0 0.2 0.2 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=POR dir=out}
T {POR} 65 -26 0 1 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.25 0.25 {}
