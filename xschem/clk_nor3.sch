v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series stack of three, 4x the NMOS} 70 -10 0 0 0.2 0.2 {}
T {series stack of three, 4x the NMOS} 70 150 0 0 0.2 0.2 {}
T {series stack of three, 4x the NMOS} 70 310 0 0 0.2 0.2 {}
T {minimum, one input pulls down} 520 470 0 0 0.2 0.2 {}
T {minimum, one input pulls down} 970 470 0 0 0.2 0.2 {}
T {minimum, one input pulls down} 1420 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPA W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPB W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=N2}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPC W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=N2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 480 0 0 {name=MNA W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 450 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 430 480 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 470 510 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 470 480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 480 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 880 480 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 920 510 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 480 0 0 {name=MNC W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 450 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 1330 480 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 1370 510 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1370 480 0 1 {name=l24 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=C}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VIN}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
