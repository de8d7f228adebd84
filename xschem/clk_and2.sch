v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {first stage sized as the phase buffers' first stage} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNA W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=N1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNB W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=N1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP2 W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VIN}
T {drives one shifter input} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
C {devices/ipin.sym} 0 700 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 200 700 0 0 {name=p2 lab=B}
C {devices/opin.sym} 400 700 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 600 700 0 0 {name=p4 lab=VIN}
C {devices/iopin.sym} 800 700 0 0 {name=p5 lab=VSS}
