* a resistance run of the same receiver, written by hand
.subckt ccls_rx VPS VPR VCC GND VDDH VSSH OUT
X0 xset_set1.t1 a_10_20# VDDH.t1 VDDH.t3 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=1.45 ps=10.58 w=1 l=0.15
X1 xset_set1.t2 a_10_20# VDDH.t2 VDDH.t3 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
X2 xset_set1.t3 VPS VSSH.t1 VSSH.t2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 OUT xset_set1.t3 VSSH.t1 VSSH.t2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 VCC GND sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
R0 VDDH VDDH.n1 2
R1 VDDH.n1 VDDH.n2 3
R2 VDDH.n2 VDDH.t1 5
R3 VDDH.t1 VDDH.t2 0.02
R4 VDDH.t1 VDDH.t3 4
R5 VSSH VSSH.t1 1.5
R6 VSSH.t1 VSSH.t2 0.5
R7 xset_set1.t1 xset_set1.t2 0.8
R8 xset_set1.t2 xset_set1.t3 12
C0 VDDH.n1 GND 1f $ **FLOATING
C1 VDDH.n2 GND 1f $ **FLOATING
C2 VDDH.t1 GND 2f $ **FLOATING
C3 VSSH.t1 GND 6f $ **FLOATING
C4 xset_set1.t2 GND 3.79f $ **FLOATING
C5 VDDH xset_set1.t1 1.4f
C6 xset_set1.t3 GND 3.79f
C7 VPR GND 0
.ends ccls_rx
