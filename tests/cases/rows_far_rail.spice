** devices that reach the rail of the other row
.subckt rows_follower IN OUT VDDH VSSH
*.PININFO IN:I OUT:O VDDH:B VSSH:B
XMN VDDH IN OUT VSSH sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMP VSSH IN OUT VDDH sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends

.subckt rows_pseudo_nmos IN OUT VDDH VSSH
*.PININFO IN:I OUT:O VDDH:B VSSH:B
XMN OUT IN VSSH VSSH sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMP OUT VSSH VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
.end
