** set input of the latch with a keeper that the sizing file does not list
.subckt latch SET SETB VDDH VSSH
*.PININFO SET:I SETB:O VDDH:B VSSH:B
XMSIN SETB SET VSSH VSSH sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XMSIP SETB SET VDDH VDDH sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMKEEP SETB SET VDDH VDDH sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
.ends
.end
