v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MEN W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=NR0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENVB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MEN: bias switch, opens with EN low} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RB1 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=NR0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=NR1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {RB1: one eighth of 480 kOhm, about 5 uA from VDD} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB2 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=NR1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=NR2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VSS}
T {RB2: one eighth of 480 kOhm, about 5 uA from VDD} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB3 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=NR2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=NR3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=VSS}
T {RB3: one eighth of 480 kOhm, about 5 uA from VDD} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RB4 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l14 lab=NR3}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l15 lab=NR4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=VSS}
T {RB4: one eighth of 480 kOhm, about 5 uA from VDD} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RB5 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=NR4}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=NR5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=VSS}
T {RB5: one eighth of 480 kOhm, about 5 uA from VDD} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB6 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 lab=NR5}
C {devices/lab_pin.sym} 0 330 0 0 {name=l21 lab=NR6}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=VSS}
T {RB6: one eighth of 480 kOhm, about 5 uA from VDD} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RB7 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l23 lab=NR6}
C {devices/lab_pin.sym} 400 330 0 0 {name=l24 lab=NR7}
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 lab=VSS}
T {RB7: one eighth of 480 kOhm, about 5 uA from VDD} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RB8 W=0.5 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l26 lab=NR7}
C {devices/lab_pin.sym} 800 330 0 0 {name=l27 lab=NBIAS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 lab=VSS}
T {RB8: one eighth of 480 kOhm, about 5 uA from VDD} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MNB W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 lab=NBIAS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=VSS}
T {MNB: bias diode, 5 uA unit} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MNOFF W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l33 lab=NBIAS}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 lab=ENVB}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l36 lab=VSS}
T {MNOFF: holds the mirrors off with EN low} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MT1 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l40 lab=VSS}
T {MT1: tail unit, 4 x 5 uA} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MT2 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=NBIAS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
T {MT2: tail unit, 4 x 5 uA} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MT3 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=NBIAS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l48 lab=VSS}
T {MT3: tail unit, 4 x 5 uA} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MT4 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=NBIAS}
C {devices/lab_pin.sym} 820 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l52 lab=VSS}
T {MT4: tail unit, 4 x 5 uA} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M1 W=40 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l53 lab=OUT1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=VREF}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l56 lab=VSS}
T {M1: input pair, weak inversion, 80 um2 for offset} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M2 W=40 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l57 lab=DIO}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=FB}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l59 lab=TAIL}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l60 lab=VSS}
T {M2: input pair, weak inversion, 80 um2 for offset} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=M3 W=6 L=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l61 lab=DIO}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 lab=DIO}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l64 lab=VDD}
T {M3: mirror, high overdrive keeps its offset share small} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M4 W=6 L=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 lab=OUT1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 lab=DIO}
C {devices/lab_pin.sym} 20 870 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 lab=VDD}
T {M4: mirror, high overdrive keeps its offset share small} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=MP W=200 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 930 0 1 {name=l69 lab=VOUT}
C {devices/lab_pin.sym} 380 900 0 0 {name=l70 lab=OUT1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 420 900 0 1 {name=l72 lab=VDD}
T {MP: pass device, wide for gm at the bleed current} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RZ W=1 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l73 lab=OUT1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l74 lab=CZ}
C {devices/lab_pin.sym} 780 900 0 0 {name=l75 lab=VSS}
T {RZ: 30 kOhm, zero at 1.3 MHz between the 10 uA and 1 mA poles} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CC model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l76 lab=CZ}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l77 lab=VOUT}
T {CC: Miller capacitor 4.3 pF, metal3 plate (c1) on VOUT} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RBL W=2 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l78 lab=VOUT}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l80 lab=VSS}
T {RBL: bleed, 13 kOhm keeps 170 uA in the pass device} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 900 0 0 {name=MOFF W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l81 lab=OUT1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l82 lab=ENV}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l84 lab=VDD}
T {MOFF: pass gate to VDD with EN low} 1940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MDIS W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l85 lab=VOUT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l86 lab=ENVB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l88 lab=VSS}
T {MDIS: discharges VOUT with EN low} -60 1250 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 1600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 1600 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 1600 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 600 1600 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} 800 1600 0 0 {name=p5 lab=ENV}
C {devices/ipin.sym} 1000 1600 0 0 {name=p6 lab=ENVB}
C {devices/opin.sym} 1200 1600 0 0 {name=p7 lab=VOUT}
