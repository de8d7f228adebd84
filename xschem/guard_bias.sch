v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=PBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPB: bias diode, about 1 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPOFF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ENV}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=PBIAS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {MPOFF: mirrors off while EN is low} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNEN W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=NBEN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ENV}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {MNEN: no bias current while EN is low} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB1 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=PBIAS}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=NB1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
T {one fifth of 2.2 MOhm} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB2 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=NB1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l17 lab=NB2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RB3 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 lab=NB2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 lab=NB3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RB4 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l22 lab=NB3}
C {devices/lab_pin.sym} 800 330 0 0 {name=l23 lab=NB4}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RB5 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l25 lab=NB4}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l26 lab=NBEN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l27 lab=VSS}
C {devices/iopin.sym} 0 700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 700 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 700 0 0 {name=p3 lab=ENV}
C {devices/opin.sym} 600 700 0 0 {name=p4 lab=PBIAS}
