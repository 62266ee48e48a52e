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
T {x10 source for dn} 240 50 0 0 0.2 0.2 {}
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
T {x10 sink for up} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPON L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vctrl}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=dnb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=psrc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {lvt: full drive with psrc near 0.6 V} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPOFF L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=pdump}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=dn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=psrc}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=vctrl}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=nsnk}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {up steers the sink to vctrl} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=ndump}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=upb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=nsnk}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNDUMP L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=pdump}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=pdump}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=VSS}
T {about 0.7 V at 100 uA, near the lock vctrl, to limit charge sharing} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPDUMP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=ndump}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=ndump}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
T {VDD - 1.1 V at 100 uA, near the lock vctrl} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNCLAMP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=vctrl}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=lf_rst}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=vfloor}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=VSS}
T {reset clamp to vfloor} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vctrl}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {EN low pulls vctrl to VSS} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPENOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=icp}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {EN low turns the mirrors off} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNENOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=nbias}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l67 lab=enb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CLOOP model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l70 lab=VSS}
T {2 x 0.98 pF, 50 mV/ns with 100 uA} 1440 650 0 0 0.2 0.2 {}
