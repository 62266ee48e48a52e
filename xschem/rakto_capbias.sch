v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VSS}
T {enable} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {opens the divider and the amplifier bias while en is low} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RT1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {divider: the target drop is 10 % of VDD, a ratio of like resistors; 13 % drew 0.17 mA more at tt} 1140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RT2 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l16 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {about 190 kohm in all, 9 uA at 1.8 V} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RB L=116 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l20 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {about 110 kohm: 10 uA into the amplifier tail, which only has to follow the supply} 1940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l22 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l23 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l26 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l27 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l30 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l31 sig_type=std_logic lab=nbo}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {amplifier tail, 1:1} 3140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MA1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l34 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l35 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l36 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {NMOS pair: the inputs sit 0.3 V below VDD} 3540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MA2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MA3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l42 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 380 400 0 0 {name=l43 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 420 370 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {lvt load keeps MA1 saturated at 1.62 V} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MA4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 400 0 0 {name=l47 sig_type=std_logic lab=od}
C {devices/lab_pin.sym} 820 370 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {tails off while en is low} 1140 470 0 0 0.2 0.2 {}
T {replica of one preamplifier at balance} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 400 0 0 {name=RR1 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l55 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {two preamplifier loads in parallel carry the whole tail current} 1540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 400 0 0 {name=RR2 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l58 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MRP L=0.375 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l60 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l61 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l62 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {both pair devices at once; puts the tail drain near that of the array} 2340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MRT L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l64 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {copy of a preamplifier tail} 2740 470 0 0 0.2 0.2 {}
