v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R1: 10 kOhm unit of the 5:6 ratio} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=N1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=N2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
T {R2: 10 kOhm unit of the 5:6 ratio} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=N2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=N3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
T {R3: 10 kOhm unit of the 5:6 ratio} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 lab=N3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 lab=N4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=VSS}
T {R4: 10 kOhm unit of the 5:6 ratio} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=N4}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=VSS}
T {R5: 10 kOhm unit of the 5:6 ratio} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R6 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l16 lab=FB}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l17 lab=N6}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VSS}
T {R6: 10 kOhm unit of the 5:6 ratio} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R7 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l19 lab=N6}
C {devices/lab_pin.sym} 0 330 0 0 {name=l20 lab=N7}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 lab=VSS}
T {R7: 10 kOhm unit of the 5:6 ratio} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R8 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l22 lab=N7}
C {devices/lab_pin.sym} 400 330 0 0 {name=l23 lab=N8}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 lab=VSS}
T {R8: 10 kOhm unit of the 5:6 ratio} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R9 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l25 lab=N8}
C {devices/lab_pin.sym} 800 330 0 0 {name=l26 lab=N9}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=VSS}
T {R9: 10 kOhm unit of the 5:6 ratio} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R10 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l28 lab=N9}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l29 lab=N10}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=VSS}
T {R10: 10 kOhm unit of the 5:6 ratio} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R11 W=2 L=60.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l31 lab=N10}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l33 lab=VSS}
T {R11: 10 kOhm unit of the 5:6 ratio} 1540 350 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 700 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} 200 700 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} 400 700 0 0 {name=p3 lab=VSS}
