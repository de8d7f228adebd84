v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VPOS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=NP1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {VPOS string, eight units of 0.49 MOhm, tap at an eighth to keep the comparator's inputs near 0.5 V. Units this short let the taps follow VIN falling at 0.6 V/us in a supply dip} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RP2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=NP1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=NP2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RP3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=NP2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=NP3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RP4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 lab=NP3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 lab=NP4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RP5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=NP4}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=NP5}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RP6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=NP5}
C {devices/lab_pin.sym} 0 330 0 0 {name=l17 lab=NP6}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RP7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 lab=NP6}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 lab=SPOS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RP8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l22 lab=SPOS}
C {devices/lab_pin.sym} 800 330 0 0 {name=l23 lab=NPEN}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MNP W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l25 lab=NPEN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 lab=ENV}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
T {MNP: the VPOS string draws nothing while EN is low} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RV1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l30 lab=NV1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l31 lab=VSS}
T {VIN string, tap at a quarter} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RV2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l32 lab=NV1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l33 lab=NV2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RV3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l35 lab=NV2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l36 lab=SVIN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RV4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l38 lab=SVIN}
C {devices/lab_pin.sym} 800 630 0 0 {name=l39 lab=NVEN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MNV W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 lab=NVEN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=ENV}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MPN W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l46 lab=ENVB}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l47 lab=NNEN}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l48 lab=VIN}
T {MPN: the VIN to VNEG string draws nothing while EN is low} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RN1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l49 lab=NNEN}
C {devices/lab_pin.sym} 0 930 0 0 {name=l50 lab=NN1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 lab=VSS}
T {VIN to VNEG string, tap at the midpoint} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RN2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l52 lab=NN1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l53 lab=NN2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RN3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l55 lab=NN2}
C {devices/lab_pin.sym} 800 930 0 0 {name=l56 lab=NN3}
C {devices/lab_pin.sym} 780 900 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RN4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l58 lab=NN3}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l59 lab=SNEG}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RN5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l61 lab=SNEG}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l62 lab=NN5}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RN6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l64 lab=NN5}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l65 lab=NN6}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RN7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l67 lab=NN6}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l68 lab=NN7}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RN8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l70 lab=NN7}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l71 lab=VNEG}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l72 lab=VSS}
C {devices/iopin.sym} 0 1600 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 200 1600 0 0 {name=p2 lab=VPOS}
C {devices/ipin.sym} 400 1600 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} 600 1600 0 0 {name=p4 lab=VNEG}
C {devices/ipin.sym} 800 1600 0 0 {name=p5 lab=ENV}
C {devices/ipin.sym} 1000 1600 0 0 {name=p6 lab=ENVB}
C {devices/opin.sym} 1200 1600 0 0 {name=p7 lab=SPOS}
C {devices/opin.sym} 1400 1600 0 0 {name=p8 lab=SVIN}
C {devices/opin.sym} 1600 1600 0 0 {name=p9 lab=SNEG}
