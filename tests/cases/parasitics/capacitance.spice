* a capacitance run of a small receiver, written by hand
.subckt ccls_rx VPS VPR VCC GND VDDH VSSH OUT
X0 xset_set1 a_10_20# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.725 ps=5.29 w=1 l=0.15
X1 xset_set1 a_10_20# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.725 ps=5.29 w=1 l=0.15
X2 xset_set1 VPS VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 OUT xset_set1 VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 VCC GND sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
C0 VDDH GND 2p
C1 VDDH xset_set1 1.5f
C2 VSSH GND 0.5f
C3 xset_set1 GND 0.02f
C4 a_10_20# VDDH 0.3f
C5 VPR GND 0
.ends ccls_rx
