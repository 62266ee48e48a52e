v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 240 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -600 300 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -600 360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 420 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M4 L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=11: tau(V_floor) under 63 ps at ss with the drawn tap wiring; lvt keeps VDD-|Vtp| above the lock vctrl} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M5 L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vctrl}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {symmetric load, equal to the diode} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M6 L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {W=8 lvt: the low on-resistance leaves the tail its drain voltage at low vctrl, for 25 % delay headroom at ss_hot} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 20 630 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 lab=VSS}
T {W=40 L=0.15: the replica regulates down to vctrl 0.41 V at ss_hot on the extracted core, below the 0.52 V lock} 60 580 0 0 0.2 0.2 {}
