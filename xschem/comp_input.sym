v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -60 70 -60 70 60 -70 60 -70 -60 {}
L 7 -70 -40 -90 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=XC dir=inout}
T {XC} -65 -46 0 0 0.2 0.2 {}
L 7 -70 -20 -90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=NB dir=in}
T {NB} -65 -26 0 0 0.2 0.2 {}
L 7 -70 0 -90 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=PB dir=in}
T {PB} -65 -6 0 0 0.2 0.2 {}
L 7 -70 20 -90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VDDH dir=inout}
T {VDDH} -65 14 0 0 0.2 0.2 {}
L 7 -70 40 -90 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VSSH dir=inout}
T {VSSH} -65 34 0 0 0.2 0.2 {}
L 7 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=ASET1 dir=inout}
T {ASET1} 65 -46 0 1 0.2 0.2 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ARST1 dir=inout}
T {ARST1} 65 -26 0 1 0.2 0.2 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=ASET2 dir=inout}
T {ASET2} 65 -6 0 1 0.2 0.2 {}
L 7 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=ARST2 dir=inout}
T {ARST2} 65 14 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
