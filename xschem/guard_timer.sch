v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPC W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RAMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPC: about 0.5 uA into C1} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MNR W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=RAMP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=RESET}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {MNR: empties C1 at every clock level} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=RAMP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 lab=VSS}
T {C1: 0.2 pF, about 0.7 us to the inverter's trip} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPI1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=RAMP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=RUNNING}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MNI1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=RUNNING}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 lab=RAMP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MPI2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 lab=RUNNING}
C {devices/lab_pin.sym} 420 330 0 1 {name=l21 lab=STOPPED}
C {devices/lab_pin.sym} 420 300 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MNI2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l23 lab=STOPPED}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 lab=RUNNING}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l26 lab=VSS}
C {devices/iopin.sym} 0 700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 700 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 700 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} 600 700 0 0 {name=p4 lab=RESET}
C {devices/opin.sym} 800 700 0 0 {name=p5 lab=STOPPED}
