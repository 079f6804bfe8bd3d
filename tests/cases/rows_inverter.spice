** inverter and its variants for the row generator tests
.subckt rows_inverter IN OUT VDDH VSSH
*.PININFO IN:I OUT:O VDDH:B VSSH:B
XMN OUT IN VSSH VSSH sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMP OUT IN VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

* the nfet body on its own substrate net
.subckt rows_inverter_substrate IN OUT VDDH VSSH VSUB
*.PININFO IN:I OUT:O VDDH:B VSSH:B VSUB:B
XMN OUT IN VSSH VSUB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMP OUT IN VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
.end
