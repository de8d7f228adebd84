v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MI1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VIN}
T {input inverter} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MI0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 lab=INB}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {input inverter} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MP1 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=VIN}
T {pull-up, must beat MN1 at VNEG = -2.2 V} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MP2 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 lab=VIN}
T {pull-up, must beat MN2 at VNEG = -2.2 V} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP3 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VIN}
T {OUT pull-up turns S4 and S6 on while X falls slowly, kept weak to limit the crowbar through MN3} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MN1 W=0.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=Y}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=VNEG}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=VNEG}
T {latch in isolated p-well, long and weak} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MN2 W=0.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l27 lab=VNEG}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=VNEG}
T {latch in isolated p-well, long and weak} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MN3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l31 lab=VNEG}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 lab=VNEG}
T {OUT pull-down in isolated p-well turns S4 (34 um) off} 940 340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -300 180 0 0 {name=p4 lab=VNEG}
C {devices/iopin.sym} -300 240 0 0 {name=p5 lab=VSS}
