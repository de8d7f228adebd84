v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=S1P W=24 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 lab=T}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=G1P}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VHI}
T {S1 PMOS, carries start-up while VHI = VIN} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=S1N W=36 L=0.5 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=G1N}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 lab=T}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {S1 NMOS, sets Ron of the charge path} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=S2 W=24 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 130 0 1 {name=l9 lab=T}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=G2}
C {devices/lab_pin.sym} 620 70 0 1 {name=l11 lab=VPOS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=VHI}
T {S2 boost, small to limit the VPOS dip while B still floats} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=S3 W=12 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l13 lab=T}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=G3}
C {devices/lab_pin.sym} 920 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
T {S3 invert, narrow to hold B near VNEG at start-up} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=S4 W=34 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=G4}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VNEG}
T {S4, sets Ron of the charge path} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=S5 W=36 L=0.5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=G5}
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=VIN}
T {S5 boost, PMOS at VGS = -VIN} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=S6 W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l25 lab=B}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=G6}
C {devices/lab_pin.sym} 620 330 0 1 {name=l27 lab=VNEG}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=VNEG}
T {S6 invert, gate drive VIN - VNEG} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=SL W=48 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 330 0 1 {name=l29 lab=T}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=G2}
C {devices/lab_pin.sym} 920 270 0 1 {name=l31 lab=VHI}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 lab=VHI}
T {VHI link in P2, lifts VHI while T leads VPOS} 940 340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=T}
C {devices/iopin.sym} -300 60 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -300 180 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -300 240 0 0 {name=p5 lab=VPOS}
C {devices/iopin.sym} -300 300 0 0 {name=p6 lab=VNEG}
C {devices/iopin.sym} -300 360 0 0 {name=p7 lab=VHI}
C {devices/ipin.sym} -300 420 0 0 {name=p8 lab=G1P}
C {devices/ipin.sym} -300 480 0 0 {name=p9 lab=G1N}
C {devices/ipin.sym} -300 540 0 0 {name=p10 lab=G2}
C {devices/ipin.sym} -300 600 0 0 {name=p11 lab=G3}
C {devices/ipin.sym} -300 660 0 0 {name=p12 lab=G4}
C {devices/ipin.sym} -300 720 0 0 {name=p13 lab=G5}
C {devices/ipin.sym} -300 780 0 0 {name=p14 lab=G6}
