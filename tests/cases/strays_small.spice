* a small extracted receiver for the stray reader, written by hand
.subckt ccls_rx VPS VPR VCC GND VDDH VSSH OUT
C0 VDDH GND 1.5p
C1 VDDH__n1 GND__n2 500f
C2 xset_set1 GND 0.2f
C3 GND xset_set1__n4 100a
C4 xset_set2 GND 30a
C5 xrst_set1 GND 0.1f
C6 xrst_set2__n9 GND 60a
C7 xset_set1 VSSH 2f
C8 VDDH VDDH__n1 1f
C9 XSET GND 10f
C10 XSET__n3 VPS 4f
C11 xrst VPR 13f
C12 XCM GND 20f
C13 XCM VCC 7f
C14 XCM VSSH 9f
C15 VPR GND 1f
C16 VCC GND 1f
.ends
