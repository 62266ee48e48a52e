v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -400 360 0 0 {name=p7 lab=t4}
C {devices/opin.sym} -400 420 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -400 480 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 540 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {fixed: gate-only replicas copy it} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {fixed: gate-only replicas copy it} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MTAIL L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {x7 of the diode, about 140 uA at tt} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MBIAS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {diode for the resistor current} 1140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RBIAS L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {about 49 kohm, 20 uA at tt} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPL L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l20 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {short mirror: the lvt bins stop at L = 0.35 um, and a 0.15 um device has a third of the gate to slew} 1940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPR L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l24 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {matches the diode load} 2340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MN1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l28 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {trim driver: strong lvt NMOS, so tn falls as soon as amp leaves the rail and each trim step is its own R C} 2740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l32 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l33 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {recovers tn and every trim cap within the half period} 3140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MN2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l36 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l37 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {pulls out low before the next edge even at code 31 and ss_cold} 3540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 20 370 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {the used edge: out rises under 100 ps into the PFD} -60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CT0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l44 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 400 430 0 0 {name=l45 sig_type=std_logic lab=bot0}
T {unit MIM cap, 1 x 1 um, about 3.3 ps a unit at ss_cold} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MSW0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l46 sig_type=std_logic lab=bot0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l47 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 820 430 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {bottom plate to VSS while the bit is set; a cleared plate floats, so the cap adds only a junction} 740 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CT1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l50 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l51 sig_type=std_logic lab=bot1}
T {unit MIM cap x2} 1140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l52 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l53 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {switch x2} 1540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CT2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l56 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l57 sig_type=std_logic lab=bot2}
T {unit MIM cap x4} 1940 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MSW2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l58 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l59 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {switch x4} 2340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CT3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l62 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l63 sig_type=std_logic lab=bot3}
T {unit MIM cap x8} 2740 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MSW3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l64 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l65 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {switch x8} 3140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=CT4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 3600 370 0 0 {name=l68 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 3600 430 0 0 {name=l69 sig_type=std_logic lab=bot4}
T {unit MIM cap x16} 3540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSW4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l70 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} -20 800 0 0 {name=l71 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 20 830 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {switch x16} -60 870 0 0 0.2 0.2 {}
T {out rises on the rising edge of inp - inn} -400 -200 0 0 0.3 0.3 {}
