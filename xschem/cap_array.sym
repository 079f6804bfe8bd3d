v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
L 7 -70 -30 -90 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VPS dir=inout}
T {VPS} -65 -36 0 0 0.2 0.2 {}
L 7 -70 -10 -90 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VPR dir=inout}
T {VPR} -65 -16 0 0 0.2 0.2 {}
L 7 -70 10 -90 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=VCC dir=inout}
T {VCC} -65 4 0 0 0.2 0.2 {}
L 7 -70 30 -90 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=GND dir=inout}
T {GND} -65 24 0 0 0.2 0.2 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=XSET dir=inout}
T {XSET} 65 -36 0 1 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=XRST dir=inout}
T {XRST} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=XCM dir=inout}
T {XCM} 65 4 0 1 0.2 0.2 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=VSSH dir=inout}
T {VSSH} 65 24 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} -60 55 0 0 0.25 0.25 {}
