v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MA W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 lab=VHI}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=VPOS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VHI}
T {VIN branch, on until VPOS passes VIN} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MB W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 130 0 1 {name=l5 lab=VHI}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 320 70 0 1 {name=l7 lab=VPOS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 lab=VHI}
T {VPOS branch, carries the mean gate current of S1 and S2} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 130 0 1 {name=l9 lab=TM}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=VPOS}
C {devices/lab_pin.sym} 620 70 0 1 {name=l11 lab=T}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=VHI}
T {T branch, on only when T is above VPOS} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MC2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l13 lab=VHI}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 920 70 0 1 {name=l15 lab=TM}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 lab=VHI}
T {T branch, and above VIN} 940 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -300 60 0 0 {name=p2 lab=VPOS}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=T}
C {devices/opin.sym} -300 180 0 0 {name=p4 lab=VHI}
