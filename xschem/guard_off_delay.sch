v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPC W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENVB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RAMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPC: EN high charges C1 at once} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MND W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=SINK}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ENVB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RD1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=RAMP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=ND1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=VSS}
T {RD1 to RD4: 1.95 MOhm with C1, about 1.3 us of hold-on} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RD2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l12 lab=ND1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l13 lab=ND2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RD3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l15 lab=ND2}
C {devices/lab_pin.sym} 0 330 0 0 {name=l16 lab=ND3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RD4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l18 lab=ND3}
C {devices/lab_pin.sym} 400 330 0 0 {name=l19 lab=SINK}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l21 lab=RAMP}
C {devices/lab_pin.sym} 800 330 0 1 {name=l22 lab=VSS}
T {C1: 0.96 pF} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MPI1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l24 lab=RAMP}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l25 lab=STANDBY}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l26 lab=VDD}
T {STANDBY: high once the LDO is off} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNI1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l27 lab=STANDBY}
C {devices/lab_pin.sym} -20 600 0 0 {name=l28 lab=RAMP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=MPI2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l32 lab=STANDBY}
C {devices/lab_pin.sym} 420 630 0 1 {name=l33 lab=LDOEN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MNI2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l35 lab=LDOEN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l36 lab=STANDBY}
C {devices/lab_pin.sym} 820 630 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l38 lab=VSS}
C {devices/iopin.sym} 0 1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 1000 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 1000 0 0 {name=p3 lab=ENVB}
C {devices/opin.sym} 600 1000 0 0 {name=p4 lab=LDOEN}
C {devices/opin.sym} 800 1000 0 0 {name=p5 lab=STANDBY}
