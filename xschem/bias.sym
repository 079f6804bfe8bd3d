v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -30 70 -30 70 30 -70 30 -70 -30 {}
L 7 -70 -10 -90 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VDDH dir=inout}
T {VDDH} -65 -16 0 0 0.2 0.2 {}
L 7 -70 10 -90 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=VSSH dir=inout}
T {VSSH} -65 4 0 0 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=NB dir=out}
T {NB} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=PB dir=out}
T {PB} 65 4 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.25 0.25 {}
T {@name} -60 35 0 0 0.25 0.25 {}
