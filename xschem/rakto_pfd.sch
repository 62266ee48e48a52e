v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=lf_rst}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPUA1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ua}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {precharges within 150 ps of the reset at ss_cold} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNUA1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ua}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {reset discharge, one stage of the pulse} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNUA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=ua}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=disarm}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=uah}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {clears a clock high phase while held} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNUA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=uah}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {minimum size, not timed} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPUB L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ua}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=ub}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {ends the pulse, one stage of the reset} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPUB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=armed}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=ub}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {holds the output off while disarmed} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNUB1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=ub}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=ubx}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {fast start of the pulse} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNUB2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=ubx}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=ua}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=uby}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {same as the clock device} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNUB3 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=uby}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=armed}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
T {enable, static while the loop runs} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNUP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=up}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=ub}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=VSS}
T {drives eight pump gate inputs} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPUP L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=ub}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=up}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
T {drives eight pump gate inputs} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNUI L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=ubi}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=ub}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=VSS}
T {light first stage} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPUI L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=ub}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=ubi}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {light first stage} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNUPB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=upb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=ubi}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=VSS}
T {drives eight pump gate inputs} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPUPB L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=ubi}
C {devices/lab_pin.sym} 620 630 0 0 {name=l59 lab=upb}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
T {drives eight pump gate inputs} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPDA1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=fb}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 lab=da}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
T {precharges within 150 ps of the reset at ss_cold} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MNDA1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l65 lab=da}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
T {reset discharge, one stage of the pulse} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNDA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l69 lab=da}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=lf_rst}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l71 lab=dah}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {clears a clock high phase while held} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNDA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=dah}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=fb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
T {minimum size, not timed} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPDB L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l78 lab=da}
C {devices/lab_pin.sym} 320 930 0 0 {name=l79 lab=db}
C {devices/lab_pin.sym} 320 900 0 0 {name=l80 lab=VDD}
T {ends the pulse, one stage of the reset} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPDB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=l82 lab=lf_rstb}
C {devices/lab_pin.sym} 620 930 0 0 {name=l83 lab=db}
C {devices/lab_pin.sym} 620 900 0 0 {name=l84 lab=VDD}
T {holds the output off while disarmed} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNDB1 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l85 lab=db}
C {devices/lab_pin.sym} 880 900 0 0 {name=l86 lab=fb}
C {devices/lab_pin.sym} 920 930 0 0 {name=l87 lab=dbx}
C {devices/lab_pin.sym} 920 900 0 0 {name=l88 lab=VSS}
T {fast start of the pulse} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNDB2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l89 lab=dbx}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l90 lab=da}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l91 lab=dby}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l92 lab=VSS}
T {same as the clock device} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNDB3 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l93 lab=dby}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l94 lab=lf_rstb}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l96 lab=VSS}
T {enable, static while the loop runs} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNDN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=dn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=db}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {drives eight pump gate inputs} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPDN L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 lab=db}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l103 lab=dn}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l104 lab=VDD}
T {drives eight pump gate inputs} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNDI L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l105 lab=dbi}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 lab=db}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l108 lab=VSS}
T {light first stage} 540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPDI L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 lab=db}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l111 lab=dbi}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l112 lab=VDD}
T {light first stage} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNDNB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l113 lab=dnb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l114 lab=dbi}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l116 lab=VSS}
T {drives eight pump gate inputs} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPDNB L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l118 lab=dbi}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l119 lab=dnb}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l120 lab=VDD}
T {drives eight pump gate inputs} 1440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNRSTB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 lab=lf_rstb}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=lf_rst}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 lab=VSS}
T {static signal} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPRSTB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l126 lab=lf_rst}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l127 lab=lf_rstb}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l128 lab=VDD}
T {static signal} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPR1 L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l130 lab=ub}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l131 lab=rx}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l132 lab=VDD}
T {series PMOS sets the reset rise} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MPR2 L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l133 lab=rx}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l134 lab=db}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l135 lab=rstr}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l136 lab=VDD}
T {series PMOS sets the reset rise} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNR1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l137 lab=rstr}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l138 lab=ub}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l140 lab=VSS}
T {quick reset fall frees the precharge} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNR2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l141 lab=rstr}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l142 lab=db}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l144 lab=VSS}
T {quick reset fall frees the precharge} 1440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1800 0 0 {name=RRST L=5.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l145 lab=rstr}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l146 lab=rst}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l147 lab=VSS}
T {RC part of the reset varies less over corners than gates; L=5.6 puts the pulse at 105 ps at ff_cold and 193 ps at ss_hot, inside 100 to 200 ps} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNUPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l149 lab=up}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l151 lab=VSS}
T {copies the arm latch load on dn} 240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPUPD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l153 lab=up}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l155 lab=VDD}
T {copies the arm latch load on dn} 540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MPL1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l157 lab=lf_rst}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l158 lab=lx1}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l159 lab=VDD}
T {W=2: armed rises before REF edge k+1} 840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPL2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l160 lab=lx1}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l161 lab=disarm}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l162 lab=armed}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l163 lab=VDD}
T {same as the lf_rst device} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l164 lab=armed}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l165 lab=lf_rst}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l167 lab=VSS}
T {minimum size} 1440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l168 lab=armed}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l169 lab=disarm}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l171 lab=VSS}
T {minimum size} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MPL3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l173 lab=dn}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l174 lab=lx2}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l175 lab=VDD}
T {static latch, small} 240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MPL4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l176 lab=lx2}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l177 lab=armed}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l178 lab=disarm}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l179 lab=VDD}
T {static latch, small} 540 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MNL3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l180 lab=disarm}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l181 lab=dn}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l183 lab=VSS}
T {drops disarm quickly} 840 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MNL4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l184 lab=disarm}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l185 lab=armed}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l187 lab=VSS}
T {minimum size} 1140 2150 0 0 0.2 0.2 {}
