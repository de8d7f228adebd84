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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=VSS}
T {pull-down, must beat MP1 at VHI = 4.4 V} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
T {pull-down, must beat MP2 at VHI = 4.4 V} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=VHI}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=Y}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VHI}
T {latch, weak} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=MP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 lab=VHI}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=VHI}
T {latch, weak} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MP3 W=8 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l25 lab=VHI}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 620 330 0 1 {name=l27 lab=OUTB}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=VHI}
T {OUTB pull-up turns the PMOS switches off on the fast fall of Y, sized for S2 and the link (72 um)} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MN3 W=2.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l29 lab=OUTB}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 920 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 lab=VSS}
T {OUTB pull-down turns the switches on as Y rises slowly, kept weak to limit the crowbar through MP3} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MP4 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 lab=VHI}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 20 530 0 1 {name=l35 lab=YA}
C {devices/lab_pin.sym} 20 500 0 1 {name=l36 lab=VHI}
T {OUT pre-driver} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MN4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 1 {name=l37 lab=YA}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 lab=Y}
C {devices/lab_pin.sym} 320 530 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l40 lab=VSS}
T {OUT pre-driver} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=MP5 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 1 {name=l41 lab=VHI}
C {devices/lab_pin.sym} 580 500 0 0 {name=l42 lab=YA}
C {devices/lab_pin.sym} 620 530 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 620 500 0 1 {name=l44 lab=VHI}
T {OUT pull-up turns S1N and S3 on while YA falls slowly, kept weak to limit the crowbar through MN5} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MN5 W=2.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 880 500 0 0 {name=l46 lab=YA}
C {devices/lab_pin.sym} 920 530 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l48 lab=VSS}
T {OUT pull-down turns S1N (36 um) off} 940 540 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 60 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -300 180 0 0 {name=p4 lab=VIN}
C {devices/iopin.sym} -300 240 0 0 {name=p5 lab=VHI}
C {devices/iopin.sym} -300 300 0 0 {name=p6 lab=VSS}
