v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock inverter} 70 -10 0 0 0.2 0.2 {}
T {local clock inverter} 70 150 0 0 0.2 0.2 {}
T {input gate, minimum} 70 470 0 0 0.2 0.2 {}
T {input gate, minimum} 70 630 0 0 0.2 0.2 {}
T {AOI21 pull-up, 2x for two in series} 520 470 0 0 0.2 0.2 {}
T {AOI21 pull-up, 2x for two in series} 520 630 0 0 0.2 0.2 {}
T {AOI21 pull-up, 2x for two in series} 520 790 0 0 0.2 0.2 {}
T {AOI21 pull-down, minimum} 970 470 0 0 0.2 0.2 {}
T {reset while CK and ENB are high, overrides A} 970 630 0 0 0.2 0.2 {}
T {reset while CK and ENB are high, overrides A} 970 790 0 0 0.2 0.2 {}
T {weak keeper, loses to the input gate} 1420 470 0 0 0.2 0.2 {}
T {weak keeper, loses to the input gate} 1420 630 0 0 0.2 0.2 {}
T {keeper gate, minimum} 1870 470 0 0 0.2 0.2 {}
T {keeper gate, minimum} 1870 630 0 0 0.2 0.2 {}
T {input gate, minimum} 70 1110 0 0 0.2 0.2 {}
T {input gate, minimum} 70 1270 0 0 0.2 0.2 {}
T {drives one NAND3 and the QB inverter} 520 1110 0 0 0.2 0.2 {}
T {drives one NAND3 and the QB inverter} 520 1270 0 0 0.2 0.2 {}
T {drives one NAND3 and the master input} 970 1110 0 0 0.2 0.2 {}
T {drives one NAND3 and the master input} 970 1270 0 0 0.2 0.2 {}
T {keeper gate, minimum} 1420 1110 0 0 0.2 0.2 {}
T {keeper gate, minimum} 1420 1270 0 0 0.2 0.2 {}
T {CLOCK} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPK W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MNK W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {MASTER, OPEN WHILE CK LOW} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MT1N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=QB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 20 510 0 1 {name=l11 lab=A}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=MT1P W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l13 lab=A}
C {devices/lab_pin.sym} -20 640 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 20 670 0 1 {name=l15 lab=QB}
C {devices/lab_pin.sym} 20 640 0 1 {name=l16 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 480 0 0 {name=MAP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 450 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 430 480 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 470 510 0 1 {name=l19 lab=R1}
C {devices/lab_pin.sym} 470 480 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 640 0 0 {name=MAP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 610 0 1 {name=l21 lab=R1}
C {devices/lab_pin.sym} 430 640 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 470 670 0 1 {name=l23 lab=AB}
C {devices/lab_pin.sym} 470 640 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 800 0 0 {name=MAP3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 770 0 1 {name=l25 lab=R1}
C {devices/lab_pin.sym} 430 800 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 470 830 0 1 {name=l27 lab=AB}
C {devices/lab_pin.sym} 470 800 0 1 {name=l28 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 480 0 0 {name=MAN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l29 lab=AB}
C {devices/lab_pin.sym} 880 480 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 920 510 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 640 0 0 {name=MAN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 610 0 1 {name=l33 lab=AB}
C {devices/lab_pin.sym} 880 640 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 920 670 0 1 {name=l35 lab=R2}
C {devices/lab_pin.sym} 920 640 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MAN3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 1 {name=l37 lab=R2}
C {devices/lab_pin.sym} 880 800 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 920 830 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 480 0 0 {name=MFP W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 450 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 1330 480 0 0 {name=l42 lab=AB}
C {devices/lab_pin.sym} 1370 510 0 1 {name=l43 lab=AF}
C {devices/lab_pin.sym} 1370 480 0 1 {name=l44 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 640 0 0 {name=MFN W=0.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 610 0 1 {name=l45 lab=AF}
C {devices/lab_pin.sym} 1330 640 0 0 {name=l46 lab=AB}
C {devices/lab_pin.sym} 1370 670 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1370 640 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 480 0 0 {name=MT2N W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l49 lab=AF}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l50 lab=CK}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l51 lab=A}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 640 0 0 {name=MT2P W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l53 lab=A}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l55 lab=AF}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l56 lab=VIN}
T {SLAVE, OPEN WHILE CK HIGH} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1120 0 0 {name=MT3N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l57 lab=AB}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l58 lab=CK}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l59 lab=B}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1280 0 0 {name=MT3P W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l61 lab=B}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l62 lab=CKB}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l63 lab=AB}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l64 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 1120 0 0 {name=MQP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 1090 0 1 {name=l65 lab=VIN}
C {devices/lab_pin.sym} 430 1120 0 0 {name=l66 lab=B}
C {devices/lab_pin.sym} 470 1150 0 1 {name=l67 lab=Q}
C {devices/lab_pin.sym} 470 1120 0 1 {name=l68 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 1280 0 0 {name=MQN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 1250 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 430 1280 0 0 {name=l70 lab=B}
C {devices/lab_pin.sym} 470 1310 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 470 1280 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1120 0 0 {name=MQBP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l73 lab=VIN}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l74 lab=Q}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l75 lab=QB}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l76 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1280 0 0 {name=MQBN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l77 lab=QB}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l78 lab=Q}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 1120 0 0 {name=MT4N W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 1090 0 1 {name=l81 lab=QB}
C {devices/lab_pin.sym} 1330 1120 0 0 {name=l82 lab=CKB}
C {devices/lab_pin.sym} 1370 1150 0 1 {name=l83 lab=B}
C {devices/lab_pin.sym} 1370 1120 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 1280 0 0 {name=MT4P W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1370 1250 0 1 {name=l85 lab=B}
C {devices/lab_pin.sym} 1330 1280 0 0 {name=l86 lab=CK}
C {devices/lab_pin.sym} 1370 1310 0 1 {name=l87 lab=QB}
C {devices/lab_pin.sym} 1370 1280 0 1 {name=l88 lab=VIN}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=ENB}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VIN}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
