v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=t4}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {fixed: gate-only replicas copy it} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=amp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {fixed: gate-only replicas copy it} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MTAIL L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {x2 of the diode, about 80 uA} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MBIAS L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {diode for the resistor current} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RBIAS L=26.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=VSS}
T {about 24 kohm, 40 uA} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPL L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 lab=VDD}
T {lvt load keeps the mirror node near 1 V} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPR L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 20 330 0 0 {name=l26 lab=amp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l27 lab=VDD}
T {matches the diode load} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l28 lab=ampb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 lab=amp}
C {devices/lab_pin.sym} 320 330 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l31 lab=VSS}
T {light load on the amplifier} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l33 lab=amp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l34 lab=ampb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l35 lab=VDD}
T {light load on the amplifier} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNI0B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l36 lab=fast}
C {devices/lab_pin.sym} 880 300 0 0 {name=l37 lab=ampb}
C {devices/lab_pin.sym} 920 330 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l39 lab=VSS}
T {sharp gate edge keeps the trim steps even} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPI0B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l41 lab=ampb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l42 lab=fast}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l43 lab=VDD}
T {sharp gate edge keeps the trim steps even} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNI1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l44 lab=slow}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l45 lab=fast}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l47 lab=VSS}
T {sets the trimmed fall} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPI1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=fast}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=slow}
C {devices/lab_pin.sym} 20 600 0 0 {name=l51 lab=VDD}
T {wide: recovers the caps} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l52 lab=out}
C {devices/lab_pin.sym} 280 600 0 0 {name=l53 lab=slow}
C {devices/lab_pin.sym} 320 630 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l55 lab=VSS}
T {trip point below the precharged cap nodes} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPI2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l57 lab=slow}
C {devices/lab_pin.sym} 620 630 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 620 600 0 0 {name=l59 lab=VDD}
T {drives the PFD and wire} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MCAP0 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l60 lab=bot0}
C {devices/lab_pin.sym} 880 600 0 0 {name=l61 lab=slow}
C {devices/lab_pin.sym} 920 630 0 0 {name=l62 lab=bot0}
C {devices/lab_pin.sym} 920 600 0 0 {name=l63 lab=VSS}
T {unit MOS cap x1, about 5.4 ps a unit at tt} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSW0 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l64 lab=bot0}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l65 lab=t0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l67 lab=VSS}
T {bottom plate to VSS x1 while the bit is set} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MCAP1 L=0.25 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l68 lab=bot1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l69 lab=slow}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l70 lab=bot1}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l71 lab=VSS}
T {unit MOS cap x2, about 5.4 ps a unit at tt} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSW1 L=0.15 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l72 lab=bot1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 lab=t1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l75 lab=VSS}
T {bottom plate to VSS x2 while the bit is set} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MCAP2 L=0.25 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l76 lab=bot2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l77 lab=slow}
C {devices/lab_pin.sym} 320 930 0 0 {name=l78 lab=bot2}
C {devices/lab_pin.sym} 320 900 0 0 {name=l79 lab=VSS}
T {unit MOS cap x4, about 5.4 ps a unit at tt} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MSW2 L=0.15 W=0.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l80 lab=bot2}
C {devices/lab_pin.sym} 580 900 0 0 {name=l81 lab=t2}
C {devices/lab_pin.sym} 620 930 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 0 {name=l83 lab=VSS}
T {bottom plate to VSS x4 while the bit is set} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MCAP3 L=0.25 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l84 lab=bot3}
C {devices/lab_pin.sym} 880 900 0 0 {name=l85 lab=slow}
C {devices/lab_pin.sym} 920 930 0 0 {name=l86 lab=bot3}
C {devices/lab_pin.sym} 920 900 0 0 {name=l87 lab=VSS}
T {unit MOS cap x8, about 5.4 ps a unit at tt} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSW3 L=0.15 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l88 lab=bot3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l89 lab=t3}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l91 lab=VSS}
T {bottom plate to VSS x8 while the bit is set} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MCAP4 L=0.25 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l92 lab=bot4}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l93 lab=slow}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l94 lab=bot4}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l95 lab=VSS}
T {unit MOS cap x16, about 5.4 ps a unit at tt} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSW4 L=0.15 W=0.6 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l96 lab=bot4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=t4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l99 lab=VSS}
T {bottom plate to VSS x16 while the bit is set} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MTIE0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l200 lab=bot0}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l201 lab=t0}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l203 lab=VDD}
T {cleared bit holds its bottom plate at VDD, so no plate floats} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MTIE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l204 lab=bot1}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l205 lab=t1}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l207 lab=VDD}
T {cleared bit holds its bottom plate at VDD, so no plate floats} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MTIE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l208 lab=bot2}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l209 lab=t2}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l211 lab=VDD}
T {cleared bit holds its bottom plate at VDD, so no plate floats} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MTIE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l212 lab=bot3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l213 lab=t3}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l215 lab=VDD}
T {cleared bit holds its bottom plate at VDD, so no plate floats} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MTIE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l216 lab=bot4}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l217 lab=t4}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l219 lab=VDD}
T {cleared bit holds its bottom plate at VDD, so no plate floats} 1440 1550 0 0 0.2 0.2 {}
