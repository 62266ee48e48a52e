v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=lf_rst}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=icp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vfloor}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=icp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=icp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {10 uA diode, L=1 for output resistance} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPS L=1 W=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=icp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=psrc}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {x10 source for dn, 100 uA} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=icp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {x1 copy into the NMOS diode} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {Vov 0.14 V so the sink works at vctrl 0.3 V} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS L=1 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nsnk}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {x10 sink for up, 100 uA} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNUNONA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=unon}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=upb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=unonx}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {on gate rises before the off gate falls} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNUNONB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=unonx}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=unoff}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {series pair, same as above} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPUNONA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=upb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=unon}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VDD}
T {parallel pull-up} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPUNONB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=unoff}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=unon}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=VDD}
T {parallel pull-up} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNUNOFFA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=unoff}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=up}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=unoffx}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=VSS}
T {off gate rises before the on gate falls} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNUNOFFB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=unoffx}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=unon}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=VSS}
T {series pair, same as above} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPUNOFFA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=up}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=unoff}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=VDD}
T {parallel pull-up} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPUNOFFB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=unon}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=unoff}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {parallel pull-up} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNUPON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=upon}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=unon}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=VSS}
T {PMOS halves follow the NMOS gates} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPUPON L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=unon}
C {devices/lab_pin.sym} 620 630 0 0 {name=l59 lab=upon}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
T {so both halves see one pulse width} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNUPOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=upoff}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=unoff}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
T {same as the on inverter} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPUPOFF L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=unoff}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l67 lab=upoff}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 lab=VDD}
T {same as the on inverter} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNUON L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l69 lab=nsnk}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=unon}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l71 lab=vctrl}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {W=2.5: keeps sink headroom at vctrl 0.45 V} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPUON L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=vctrl}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=upon}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=nsnk}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=VDD}
T {carries the current above mid-supply} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNUOFF L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l77 lab=nsnk}
C {devices/lab_pin.sym} 280 900 0 0 {name=l78 lab=unoff}
C {devices/lab_pin.sym} 320 930 0 0 {name=l79 lab=vrep}
C {devices/lab_pin.sym} 320 900 0 0 {name=l80 lab=VSS}
T {idle copy of the on switch} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPUOFF L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l81 lab=vrep}
C {devices/lab_pin.sym} 580 900 0 0 {name=l82 lab=upoff}
C {devices/lab_pin.sym} 620 930 0 0 {name=l83 lab=nsnk}
C {devices/lab_pin.sym} 620 900 0 0 {name=l84 lab=VDD}
T {same as the on switch} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNDNONA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l85 lab=dnon}
C {devices/lab_pin.sym} 880 900 0 0 {name=l86 lab=dnb}
C {devices/lab_pin.sym} 920 930 0 0 {name=l87 lab=dnonx}
C {devices/lab_pin.sym} 920 900 0 0 {name=l88 lab=VSS}
T {on gate rises before the off gate falls} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNDNONB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l89 lab=dnonx}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l90 lab=dnoff}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l92 lab=VSS}
T {series pair, same as above} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MPDNONA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l94 lab=dnb}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l95 lab=dnon}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l96 lab=VDD}
T {parallel pull-up} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPDNONB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=dnoff}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=dnon}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
T {parallel pull-up} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNDNOFFA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l101 lab=dnoff}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 lab=dn}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l103 lab=dnoffx}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l104 lab=VSS}
T {off gate rises before the on gate falls} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNDNOFFB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l105 lab=dnoffx}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 lab=dnon}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l108 lab=VSS}
T {series pair, same as above} 540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPDNOFFA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 lab=dn}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l111 lab=dnoff}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l112 lab=VDD}
T {parallel pull-up} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPDNOFFB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l114 lab=dnon}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l115 lab=dnoff}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l116 lab=VDD}
T {parallel pull-up} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNDPON L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l117 lab=dpon}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l118 lab=dnon}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l120 lab=VSS}
T {PMOS halves follow the NMOS gates} 1440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPDPON L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=dnon}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 lab=dpon}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 lab=VDD}
T {so both halves see one pulse width} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MNDPOFF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l125 lab=dpoff}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l126 lab=dnoff}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l128 lab=VSS}
T {same as the on inverter} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPDPOFF L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l130 lab=dnoff}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l131 lab=dpoff}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l132 lab=VDD}
T {same as the on inverter} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNDON L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l133 lab=psrc}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l134 lab=dnon}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l135 lab=vctrl}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l136 lab=VSS}
T {W=2.5: keeps sink headroom at vctrl 0.45 V} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPDON L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l137 lab=vctrl}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l138 lab=dpon}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l139 lab=psrc}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l140 lab=VDD}
T {carries the current above mid-supply} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNDOFF L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l141 lab=psrc}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l142 lab=dnoff}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l143 lab=vrep}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l144 lab=VSS}
T {idle copy of the on switch} 1440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPDOFF L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l145 lab=vrep}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=dpoff}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l147 lab=psrc}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l148 lab=VDD}
T {same as the on switch} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MPAT L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l150 lab=icp}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l151 lab=atail}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l152 lab=VDD}
T {x2 of the diode, 20 uA tail} 240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=MPAP L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l153 lab=atail}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l154 lab=vctrl}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l155 lab=amir}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l156 lab=VDD}
T {lvt input works up to vctrl 1.2 V} 540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1800 0 0 {name=MPAN L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l157 lab=atail}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l158 lab=vrep}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l159 lab=vrep}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l160 lab=VDD}
T {matches the input device} 840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MNAD L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l161 lab=amir}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l162 lab=amir}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l164 lab=VSS}
T {lvt load keeps amir near vrep at low vctrl} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MNAM L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l165 lab=vrep}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l166 lab=amir}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l168 lab=VSS}
T {matches the diode} 1440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CREP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l169 lab=vrep}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l170 lab=VSS}
T {200 fF holds vrep while one pump dumps 100 uA} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MNCLAMP L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l171 lab=vctrl}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l172 lab=lf_rst}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l173 lab=vfloor}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l174 lab=VSS}
T {Ron near 350 ohm at ss_hot: 2.3 pF settles in 4 ns} 240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MNEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l175 lab=vctrl}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l176 lab=enb}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l178 lab=VSS}
T {EN low pulls vctrl to VSS} 540 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MPENOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l180 lab=en}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l181 lab=icp}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l182 lab=VDD}
T {EN low turns the PMOS mirrors off} 840 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MNENOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l183 lab=nbias}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l184 lab=enb}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l186 lab=VSS}
T {EN low turns the NMOS mirror off} 1140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l187 lab=enb}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l188 lab=en}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l190 lab=VSS}
T {minimum size, static signal} 1440 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l192 lab=en}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l193 lab=enb}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l194 lab=VDD}
T {minimum size, static signal} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=CLOOP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l195 lab=vctrl}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l196 lab=VSS}
T {0.98 pF: with the line load gates about 75 mV/ns at 100 uA, for a fast climb from 0 V} 240 2450 0 0 0.2 0.2 {}
