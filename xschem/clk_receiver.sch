v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {narrow, so a 1.62 V high on the 2.2 V rail barely fights MN1} 70 -10 0 0 0.2 0.2 {}
T {4x MP1 pulls the trip point below half of 1.62 V} 70 150 0 0 0.2 0.2 {}
T {output stage, drives four gates} 520 -10 0 0 0.2 0.2 {}
T {output stage, drives four gates} 520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=YB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=YB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 0 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 430 0 0 0 {name=l10 lab=YB}
C {devices/lab_pin.sym} 470 30 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 470 0 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 160 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 130 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 430 160 0 0 {name=l14 lab=YB}
C {devices/lab_pin.sym} 470 190 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 470 160 0 1 {name=l16 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VIN}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
