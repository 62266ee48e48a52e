v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=hit}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=c0}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=c1}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=c2}
C {devices/opin.sym} -400 240 0 0 {name=p5 lab=c3}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=c4}
C {devices/opin.sym} -400 360 0 0 {name=p7 lab=c5}
C {devices/opin.sym} -400 420 0 0 {name=p8 lab=c6}
C {devices/opin.sym} -400 480 0 0 {name=p9 lab=c7}
C {devices/opin.sym} -400 540 0 0 {name=p10 lab=hit_late}
C {devices/iopin.sym} -400 600 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 660 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {root inverter: eight branch inputs, about 200 fF} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {root PMOS weak: only the rising HIT edge is timed, and a low threshold and a light HIT pin save 50 ps at ss_cold} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {branch inverter: 4 latch clocks, 45 um of wire and its share of the strap, about 50 fF; the NMOS only has to end the evaluation within the 1 ns HIT low time} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same as branch 0} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {same as branch 0} -60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M8 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l29 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 420 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l33 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 820 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {same as branch 0} 740 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M10 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l37 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l41 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l42 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {same as branch 0} 1540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M12 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l45 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l46 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {same as branch 0} -60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M14 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l53 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 420 770 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l57 sig_type=std_logic lab=c6}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 820 830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {same as branch 0} 740 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M16 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l61 sig_type=std_logic lab=c6}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l62 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l65 sig_type=std_logic lab=c7}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l66 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {same as branch 0} 1540 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M18 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l69 sig_type=std_logic lab=c7}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l70 sig_type=std_logic lab=root}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {delay tap: minimum size to keep HIT light} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l77 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {delay tap} 340 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M21 L=0.7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l81 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {long channel sets most of the 0.5 ns delay} 740 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M22 L=0.7 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l85 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l86 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {long channel} 1140 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M23 L=0.7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l89 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l90 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {long channel} 1540 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M24 L=0.7 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l93 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l94 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {long channel} 1940 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l97 sig_type=std_logic lab=hit_late}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {hit_late driver: one flop clock pin and wire} -60 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l101 sig_type=std_logic lab=hit_late}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l102 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {hit_late driver} 340 1670 0 0 0.2 0.2 {}
T {The eight branch inverters sit together at the root, and a met2 strap in rakto_capture ties the far ends of their wires} -400 -200 0 0 0.3 0.3 {}
