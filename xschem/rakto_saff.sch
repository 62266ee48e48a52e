v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 420 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -400 180 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -400 300 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail: 4 um, wider than the pair for a fast start of integration} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {latch pair: 2.5 um, its offset divided by the preamplifier gain; a narrower pair kicks the 15 kohm preamplifier outputs less at the clock edge} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {latch pair} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS regeneration pair: 2 um halves its share of the offset} 1140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NMOS regeneration pair} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS regeneration pair: 2 um, as the NMOS} 1940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS regeneration pair} -60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l29 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {output precharge: resets xp within the 1 ns HIT low time} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l33 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {output precharge} 740 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l37 sig_type=std_logic lab=dip}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {internal precharge: removes memory of the last decision} 1140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l41 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {internal precharge, minimum width} 1540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l45 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l46 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {isolation inverter: the SR latch state never loads xp} 1940 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l49 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {threshold near 0.85 V ignores the dip of the losing side} -60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l53 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {mirror of M12} 340 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l57 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 820 770 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {mirror of M13} 740 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l61 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l62 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {set: overpowers the 0.42 um keeper M20} 1140 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M17 L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l66 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {reset: overpowers the q driver M18} 1540 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {q driver: a D pin and about 10 fF of wire; set, reset and driver grew by half together} 1940 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {q hold low} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {qb keeper, weak} 340 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {qb keeper} 740 1270 0 0 0.2 0.2 {}
T {xp falls when inp > inn at the clk rising edge, which sets q} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MA1 L=0.375 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l200 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l201 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l202 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {preamplifier pair: a saturated gate that the phase node sees whether HIT is high or low} -60 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MA2 L=0.375 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l204 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l205 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l206 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {preamplifier pair: W*L = 0.6 um2 sets about 5 mV sigma(Vos); the narrow gate keeps the Miller charge of the higher gain off the phase node} 340 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RA1 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l301 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {load 15 kohm: its drop at balance is the 10 % of VDD that rakto_capbias holds in its replica} 740 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=RA2 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l310 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l311 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {load} 1140 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MA5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l216 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l217 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {tail from rakto_capbias, about 36 uA at tt; L=0.5 so it copies the replica tail} 1540 1670 0 0 0.2 0.2 {}
