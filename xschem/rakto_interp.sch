v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ta_p}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=ta_n}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=tb_p}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=tb_n}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=pe_p}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=pe_n}
C {devices/iopin.sym} -400 360 0 0 {name=p7 lab=po_p}
C {devices/iopin.sym} -400 420 0 0 {name=p8 lab=po_n}
C {devices/iopin.sym} -400 480 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ta_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=pe_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {w=0.69 L=0.6: the narrow body loads the taps less than 1.41 x 2 at nearly the same R and keeps the slice narrow; two in parallel give the even phase R/2} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=R2 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=ta_p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=pe_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R3 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=ta_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=po_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=VSS}
T {L=1.25 from tb against 0.6 from ta: a 0.58 weight on the earlier tap puts the odd phase midway, because each tap settles slowly after its crossing} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R4 L=1.25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 lab=tb_p}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 lab=po_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R5 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l13 lab=ta_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l14 lab=pe_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 lab=VSS}
T {n side mirrors p side} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=R6 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l16 lab=ta_n}
C {devices/lab_pin.sym} 300 330 0 0 {name=l17 lab=pe_n}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=R7 L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l19 lab=ta_n}
C {devices/lab_pin.sym} 600 330 0 0 {name=l20 lab=po_n}
C {devices/lab_pin.sym} 580 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 300 0 0 {name=R8 L=1.25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l22 lab=tb_n}
C {devices/lab_pin.sym} 900 330 0 0 {name=l23 lab=po_n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l24 lab=VSS}
