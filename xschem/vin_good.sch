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
T {MPB: bias diode, about 2 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RB1 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=PBIAS}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=NB1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {RB1: one sixteenth of 960 kOhm, about 2 uA from VDD} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB2 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=NB1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=NB2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VSS}
T {RB2: one sixteenth of 960 kOhm, about 2 uA from VDD} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB3 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=NB2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=NB3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=VSS}
T {RB3: one sixteenth of 960 kOhm, about 2 uA from VDD} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RB4 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l14 lab=NB3}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l15 lab=NB4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=VSS}
T {RB4: one sixteenth of 960 kOhm, about 2 uA from VDD} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB5 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=NB4}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=NB5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=VSS}
T {RB5: one sixteenth of 960 kOhm, about 2 uA from VDD} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RB6 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l20 lab=NB5}
C {devices/lab_pin.sym} 400 330 0 0 {name=l21 lab=NB6}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=VSS}
T {RB6: one sixteenth of 960 kOhm, about 2 uA from VDD} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RB7 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l23 lab=NB6}
C {devices/lab_pin.sym} 800 330 0 0 {name=l24 lab=NB7}
C {devices/lab_pin.sym} 780 300 0 0 {name=l25 lab=VSS}
T {RB7: one sixteenth of 960 kOhm, about 2 uA from VDD} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RB8 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l26 lab=NB7}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l27 lab=NB8}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l28 lab=VSS}
T {RB8: one sixteenth of 960 kOhm, about 2 uA from VDD} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RB9 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l29 lab=NB8}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l30 lab=NB9}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l31 lab=VSS}
T {RB9: one sixteenth of 960 kOhm, about 2 uA from VDD} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RB10 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l32 lab=NB9}
C {devices/lab_pin.sym} 0 630 0 0 {name=l33 lab=NB10}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=VSS}
T {RB10: one sixteenth of 960 kOhm, about 2 uA from VDD} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RB11 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l35 lab=NB10}
C {devices/lab_pin.sym} 400 630 0 0 {name=l36 lab=NB11}
C {devices/lab_pin.sym} 380 600 0 0 {name=l37 lab=VSS}
T {RB11: one sixteenth of 960 kOhm, about 2 uA from VDD} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RB12 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l38 lab=NB11}
C {devices/lab_pin.sym} 800 630 0 0 {name=l39 lab=NB12}
C {devices/lab_pin.sym} 780 600 0 0 {name=l40 lab=VSS}
T {RB12: one sixteenth of 960 kOhm, about 2 uA from VDD} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RB13 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l41 lab=NB12}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l42 lab=NB13}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l43 lab=VSS}
T {RB13: one sixteenth of 960 kOhm, about 2 uA from VDD} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RB14 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l44 lab=NB13}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l45 lab=NB14}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l46 lab=VSS}
T {RB14: one sixteenth of 960 kOhm, about 2 uA from VDD} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RB15 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l47 lab=NB14}
C {devices/lab_pin.sym} 0 930 0 0 {name=l48 lab=NB15}
C {devices/lab_pin.sym} -20 900 0 0 {name=l49 lab=VSS}
T {RB15: one sixteenth of 960 kOhm, about 2 uA from VDD} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RB16 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l50 lab=NB15}
C {devices/lab_pin.sym} 400 930 0 0 {name=l51 lab=NBEN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l52 lab=VSS}
T {RB16: one sixteenth of 960 kOhm, about 2 uA from VDD} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MNEN W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l53 lab=NBEN}
C {devices/lab_pin.sym} 780 900 0 0 {name=l54 lab=ENV}
C {devices/lab_pin.sym} 820 930 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l56 lab=VSS}
T {MNEN: bias switch, opens with EN low} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=MPT W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l58 lab=PBIAS}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l59 lab=TAIL}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l60 lab=VDD}
T {MPT: tail, 1:1 with MPB} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 900 0 0 {name=MP1 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l62 lab=TAP}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l63 lab=D1}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l64 lab=TAIL}
T {MP1: input pair, 16 um2 for offset} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MP2 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=VREF}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=D2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=TAIL}
T {MP2: input pair, 16 um2 for offset} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MN1 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 lab=D1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 lab=D1}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 lab=VSS}
T {MN1: mirror diode} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MN2 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 lab=D2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 lab=D1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 lab=VSS}
T {MN2: mirror} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MN3 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l77 lab=BADA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l78 lab=D2}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 lab=VSS}
T {MN3: gain stage, twice MN2 for no systematic offset} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MP3 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l82 lab=PBIAS}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l83 lab=BADA}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l84 lab=VDD}
T {MP3: gain stage load, 1:1 with MPB} 1540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MPOFF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l86 lab=ENV}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l87 lab=BADA}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l88 lab=VDD}
T {MPOFF: reads VIN low while EN is low} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=MPG W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l90 lab=BADA}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l91 lab=GOOD}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l92 lab=VDD}
T {MPG: restoring inverter} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1500 0 0 {name=MNG W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l93 lab=GOOD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l94 lab=BADA}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l96 lab=VSS}
T {MNG: restoring inverter} 740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MPB2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l98 lab=GOOD}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l99 lab=BAD}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l100 lab=VDD}
T {MPB2: drives the hysteresis switch} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1500 0 0 {name=MNB2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l101 lab=BAD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l102 lab=GOOD}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l104 lab=VSS}
T {MNB2: drives the hysteresis switch} 1540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MPE1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l106 lab=BAD}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l107 lab=NE}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l108 lab=VDD}
T {MPE1: NOR of BAD and ENVB} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MPE2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l109 lab=NE}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l110 lab=ENVB}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l111 lab=ENP}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l112 lab=VDD}
T {MPE2: NOR of BAD and ENVB} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MNE1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l113 lab=ENP}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l114 lab=BAD}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l116 lab=VSS}
T {MNE1: NOR of BAD and ENVB} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MNE2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l117 lab=ENP}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l118 lab=ENVB}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l120 lab=VSS}
T {MNE2: NOR of BAD and ENVB} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=RD1 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l121 lab=VIN}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l122 lab=NT1}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l123 lab=VSS}
T {RD1: 60 kOhm unit, VIN to TAP} 1540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=RD2 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l124 lab=NT1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l125 lab=NT2}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l126 lab=VSS}
T {RD2: 60 kOhm unit, VIN to TAP} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=RD3 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l127 lab=NT2}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l128 lab=NT3}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l129 lab=VSS}
T {RD3: 60 kOhm unit, VIN to TAP} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=RD4 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l130 lab=NT3}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l131 lab=TAP}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l132 lab=VSS}
T {RD4: 60 kOhm unit, VIN to TAP} 740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=RD5 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l133 lab=TAP}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l134 lab=NA1}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l135 lab=VSS}
T {RD5: 60 kOhm unit, TAP to HYS} 1140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=RD6 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l136 lab=NA1}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l137 lab=NA2}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l138 lab=VSS}
T {RD6: 60 kOhm unit, TAP to HYS} 1540 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RD7 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l139 lab=NA2}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l140 lab=NA3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l141 lab=VSS}
T {RD7: 60 kOhm unit, TAP to HYS} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RD8 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l142 lab=NA3}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l143 lab=NA4}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l144 lab=VSS}
T {RD8: 60 kOhm unit, TAP to HYS} 340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 0 {name=RD9 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l145 lab=NA4}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l146 lab=NA5}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l147 lab=VSS}
T {RD9: 60 kOhm unit, TAP to HYS} 740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=RD10 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l148 lab=NA5}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l149 lab=HYS}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l150 lab=VSS}
T {RD10: 60 kOhm unit, TAP to HYS} 1140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=RD11 W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l151 lab=HYS}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l153 lab=VSS}
T {RD11: 60 kOhm unit, hysteresis, shorted while VIN is low} 1540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2700 0 0 {name=MHYS W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l154 lab=HYS}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l155 lab=BAD}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l157 lab=VSS}
T {MHYS: shorts RD11 while VIN is low, so VIN rises past 2.0 V and falls past 1.87 V} -60 2750 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 3100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 3100 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 3100 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 600 3100 0 0 {name=p4 lab=VIN}
C {devices/ipin.sym} 800 3100 0 0 {name=p5 lab=ENV}
C {devices/ipin.sym} 1000 3100 0 0 {name=p6 lab=ENVB}
C {devices/opin.sym} 1200 3100 0 0 {name=p7 lab=ENP}
