* latch, extracted by Magic (hand-written: the drawn devices with the wires of SET, RESET, Q and OUT)
.subckt latch SET RESET POR VDDH VSSH OUT
X0 setb SET__t0 VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 setb SET__t1 VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X2 sm1 setb VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 setm POR sm1 VDDH sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 setm setb VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X5 setm POR VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X6 q1 RESET__t0 VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X7 q2 POR q1 VDDH sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X8 q qb q2 VDDH sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X9 q RESET__t1 VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X10 q POR VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X11 q qb VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X12 b1 setm VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X13 qb q__t0 b1 VDDH sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X14 qb setm VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X15 qb q__t0 VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X16 outb q__t1 VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X17 outb q__t1 VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X18 OUT__t0 outb VDDH VDDH sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X19 OUT__t1 outb VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.15
Rw0 SET SET__t0 405.873
Rw1 SET SET__t1 312.512
Rw2 RESET RESET__t0 728.226
Rw3 RESET RESET__t1 310.8
Rw4 q q__t0 48.2
Rw5 q q__t1 61.7
Rw6 OUT OUT__t0 72.2349
Rw7 OUT OUT__t1 300.164
Cw0 SET VSSH 1.52e-16
Cw1 RESET VSSH 2.31e-16
Cw2 q VSSH 3.4e-16
Cw3 q qb 1.1e-16
Cw4 qb VSSH 2.9e-16
Cw5 outb VSSH 1.8e-16
Cw6 OUT VSSH 3.02787e-16
Cw7 OUT VDDH 2.15633e-16
Cw8 setm VDDH 1.2e-16
.ends latch
