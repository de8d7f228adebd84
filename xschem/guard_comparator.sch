v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPT W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPT: tail, a copy of the bias diode} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPS W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=SAFE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=MIRROR}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=TAIL}
T {MPS: safe input, the narrow side} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPD W=6 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=DANGER}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=RAW}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
T {MPD: 1.5 times MPS, so equal inputs read safe (10 to 20 mV at the taps)} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNS W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=MIRROR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=MIRROR}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {MNS: mirror diode} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MND W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=RAW}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=MIRROR}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {MND: RAW stays low without tail current, so no bias reads unsafe} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MPG W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=PBIAS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=UNSAFE}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
T {MPG and MNG: second stage, since RAW rises only to the tail, near 1 V with the inputs at ground} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MNG W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 lab=UNSAFE}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=RAW}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MPU W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=ENV}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 lab=UNSAFE}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDD}
T {MPU: unsafe while EN is low and the bias starts} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPI W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=UNSAFE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=OK}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l37 lab=OK}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=UNSAFE}
C {devices/lab_pin.sym} 420 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 lab=VSS}
C {devices/iopin.sym} 0 1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 1000 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 1000 0 0 {name=p3 lab=ENV}
C {devices/ipin.sym} 600 1000 0 0 {name=p4 lab=PBIAS}
C {devices/ipin.sym} 800 1000 0 0 {name=p5 lab=SAFE}
C {devices/ipin.sym} 1000 1000 0 0 {name=p6 lab=DANGER}
C {devices/opin.sym} 1200 1000 0 0 {name=p7 lab=OK}
