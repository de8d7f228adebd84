v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPM W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SENSE}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPM: a copy of the bias current, so SENSE = VDD - Vsg of the bias diode} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RS1 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=NS1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {RS1 to RS5: equal to the bias string, so SENSE passes VDD/2 once VDD is above two Vsg, about 1.9 V} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RS2 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=NS1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=NS2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RS3 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=NS2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=NS3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RS4 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l14 lab=NS3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l15 lab=NS4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RS5 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l17 lab=NS4}
C {devices/lab_pin.sym} 400 330 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MPI W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l21 lab=SENSE}
C {devices/lab_pin.sym} 820 330 0 1 {name=l22 lab=LOWB}
C {devices/lab_pin.sym} 820 300 0 1 {name=l23 lab=VDD}
T {MPI and MNI: trip near VDD/2} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l24 lab=LOWB}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l25 lab=SENSE}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l29 lab=LOWB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 lab=OK}
C {devices/lab_pin.sym} 20 600 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l32 lab=OK}
C {devices/lab_pin.sym} 380 600 0 0 {name=l33 lab=LOWB}
C {devices/lab_pin.sym} 420 630 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l35 lab=VSS}
C {devices/iopin.sym} 0 1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 1000 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 1000 0 0 {name=p3 lab=PBIAS}
C {devices/opin.sym} 600 1000 0 0 {name=p4 lab=OK}
