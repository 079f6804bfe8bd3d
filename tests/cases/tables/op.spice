* direct operating point of one nfet and one pfet geometry of the small tables
.lib {models} tt
.temp 27

* nfet_01v8 L=0.15 W=1 at vgs = 1.0 V, vds = 1.0 V, vsb = 0.6 V
vng ng 0 1.0
vnd nd 0 1.0
vnb nb 0 -0.6
xn nd ng 0 nb sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pfet_01v8_lvt L=1 W=3 at vsg = 1.0 V, vsd = 1.0 V, vbs = 0.6 V with its source at 1.8 V
vps ps 0 1.8
vpg pg 0 0.8
vpd pd 0 0.8
vpb pb 0 2.4
xp pd pg ps pb sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let nfet_id_a = -i(vnd)
let pfet_id_a = i(vpd)
print nfet_id_a
print pfet_id_a
.endc
.end
