v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNK W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=STANDBY}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MNK: holds T, and through the empty Cf also B, at VSS once VIN is gone; leakage from VHI lifts them otherwise} -60 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 400 0 0 {name=p1 lab=T}
C {devices/ipin.sym} 200 400 0 0 {name=p2 lab=STANDBY}
C {devices/iopin.sym} 400 400 0 0 {name=p3 lab=VSS}
