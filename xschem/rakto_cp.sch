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
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNUPON L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=nsnk}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=up}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {up on: 100 uA with 50 mV drop} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPUPON L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=upb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=nsnk}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {PMOS half carries the sink near VDD} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNUPOFF L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=nsnk}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=upb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=vrep}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {idle copy of the on switch} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPUPOFF L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=vrep}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=up}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=nsnk}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=VDD}
T {same as the on switch} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNDNON L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=psrc}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=dn}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=vctrl}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=VSS}
T {dn on: NMOS half carries the source near 0.3 V} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPDNON L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=vctrl}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=dnb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=psrc}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
T {100 uA with 50 mV drop} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNDNOFF L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=psrc}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=dnb}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=vrep}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=VSS}
T {idle copy of the on switch} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPDNOFF L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vrep}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=dn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=psrc}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {same as the on switch} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPAT L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=icp}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=atail}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {x2 of the diode, 20 uA tail} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MPAP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=atail}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=vctrl}
C {devices/lab_pin.sym} 620 630 0 0 {name=l59 lab=amir}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
T {lvt input works up to vctrl 1.1 V} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MPAN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=atail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=vrep}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 lab=vrep}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
T {matches the input device} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNAD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l65 lab=amir}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=amir}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
T {long load for gain, Vgs near 0.6 V} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNAM L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l69 lab=vrep}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=amir}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {matches the diode} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CREP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l73 lab=vrep}
C {devices/lab_pin.sym} 0 930 0 0 {name=l74 lab=VSS}
T {200 fF holds vrep while one pump dumps 100 uA} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNCLAMP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l75 lab=vctrl}
C {devices/lab_pin.sym} 280 900 0 0 {name=l76 lab=lf_rst}
C {devices/lab_pin.sym} 320 930 0 0 {name=l77 lab=vfloor}
C {devices/lab_pin.sym} 320 900 0 0 {name=l78 lab=VSS}
T {pulls 2 pF to vfloor within a REF cycle} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MNEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l79 lab=vctrl}
C {devices/lab_pin.sym} 580 900 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 620 930 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 0 {name=l82 lab=VSS}
T {EN low pulls vctrl to VSS} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPENOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 880 900 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 920 930 0 0 {name=l85 lab=icp}
C {devices/lab_pin.sym} 920 900 0 0 {name=l86 lab=VDD}
T {EN low turns the PMOS mirrors off} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNENOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l87 lab=nbias}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l88 lab=enb}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l90 lab=VSS}
T {EN low turns the NMOS mirror off} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l91 lab=enb}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l94 lab=VSS}
T {minimum size, static signal} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l96 lab=en}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l98 lab=VDD}
T {minimum size, static signal} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CLOOP model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l99 lab=vctrl}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l100 lab=VSS}
T {2 x 0.98 pF, 50 mV/ns with 100 uA} 240 1250 0 0 0.2 0.2 {}
