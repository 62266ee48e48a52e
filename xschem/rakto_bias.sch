v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -800 60 0 0 {name=p2 lab=vctrl}
C {devices/opin.sym} -800 120 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -800 180 0 0 {name=p4 lab=vbr}
C {devices/opin.sym} -800 240 0 0 {name=p5 lab=vfloor}
C {devices/opin.sym} -800 300 0 0 {name=p6 lab=icp}
C {devices/opin.sym} -800 360 0 0 {name=p7 lab=bias_ready}
C {devices/iopin.sym} -800 420 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -800 480 0 0 {name=p9 lab=VSS}
T {enable} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l10 lab=rtop}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=VDD}
T {switch opens the reference while en is low} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RREF L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=rtop}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=nref}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=VSS}
T {about 60 kohm: 20 uA at 1.8 V, no zero-current state, so no start-up loop is needed} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MR2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 lab=nref}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=nref}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 lab=VSS}
T {L=1 for mirror accuracy} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l20 lab=nref}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MCP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l24 lab=icp}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l26 lab=nref}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l27 lab=VSS}
T {half of the reference: 10 uA pulled from the charge pump diode} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l30 lab=nref}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l39 lab=VDD}
T {holds the PMOS mirrors off while en is low} 4060 -20 0 0 0.2 0.2 {}
T {amplifier} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MA1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 420 430 0 0 {name=l41 lab=atail}
C {devices/lab_pin.sym} 380 400 0 0 {name=l42 lab=pb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l43 lab=VDD}
T {40 uA tail} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MA2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l44 lab=atail}
C {devices/lab_pin.sym} 820 430 0 0 {name=l45 lab=na}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 lab=rep}
C {devices/lab_pin.sym} 820 400 0 0 {name=l47 lab=VDD}
T {lvt pair keeps the input range up to the usable top} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MA3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l48 lab=atail}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l50 lab=vctrl}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MA4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l52 lab=na}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l54 lab=na}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l55 lab=VSS}
T {lvt diodes keep the PMOS pair in saturation down to V_floor} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MA5 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MA6 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l62 lab=na}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l63 lab=VSS}
T {x6 output: vbn slews fast enough to settle in 35 ns with the wide tails (x3 took 68 ns at tt); L=0.15 keeps the mirror poles far above the loop bandwidth} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=MA7 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l64 lab=pu}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MA8 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l69 lab=pu}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l70 lab=pu}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l71 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MA9 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 3620 430 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l74 lab=pu}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MA10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l77 lab=pu}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=MA11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l82 lab=enb}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l83 lab=VSS}
T {vbn to VSS while en is low} 4460 380 0 0 0.2 0.2 {}
T {replica} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MP1 L=0.35 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 420 830 0 0 {name=l85 lab=rep}
C {devices/lab_pin.sym} 380 800 0 0 {name=l86 lab=rep}
C {devices/lab_pin.sym} 420 800 0 0 {name=l87 lab=VDD}
T {quarter of a cell load: the replica draws a quarter of a cell tail} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MP2 L=0.35 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 820 830 0 0 {name=l89 lab=rep}
C {devices/lab_pin.sym} 780 800 0 0 {name=l90 lab=vctrl}
C {devices/lab_pin.sym} 820 800 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l92 lab=rep}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l93 lab=rtail}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l95 lab=VSS}
T {lvt, as the cell pair: a quarter of its width, on at VDD} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MP4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l96 lab=rtail}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l98 lab=vbr}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l99 lab=VSS}
T {quarter of a cell tail; gate on vbr, so the loop opens at the port for the stability bench} 1660 780 0 0 0.2 0.2 {}
T {floor reference} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MF1 L=0.2 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l101 lab=fa}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l102 lab=pb}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l103 lab=VDD}
T {about 150 uA, short L keeps the pb start quick: charges 2.3 pF to V_floor in 5 ns} 2060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MF2 L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l104 lab=fa}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l105 lab=vfloor}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l106 lab=fin}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l107 lab=VSS}
T {follower, 7x MF5 wide for about 7x its current, so its Vgs nearly matches} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MF3 L=0.15 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l108 lab=vfloor}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l110 lab=fa}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l111 lab=VSS}
T {shunt: sinks the reset charge of the loop capacitor, some mA at 0.25 V drain} 2860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MF4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l113 lab=fin}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l114 lab=pb}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l115 lab=VDD}
T {long L sets the floor current, about 20 uA, independent of the corner} 3260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MF5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l116 lab=fin}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l117 lab=fr}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l118 lab=fin}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l119 lab=VSS}
T {replica of MF2 lifts the gate by one Vgs} 3660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 800 0 0 {name=RF1 L=18.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 770 0 0 {name=l120 lab=fr}
C {devices/lab_pin.sym} 4000 830 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l122 lab=VSS}
T {20 uA through about 17 kohm sets 0.25 V, and the value tracks RREF} 4040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 800 0 0 {name=MF6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 770 0 0 {name=l123 lab=fa}
C {devices/lab_pin.sym} 4420 830 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l125 lab=enb}
C {devices/lab_pin.sym} 4420 800 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=MF7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 770 0 0 {name=l127 lab=vfloor}
C {devices/lab_pin.sym} 4820 830 0 0 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l129 lab=enb}
C {devices/lab_pin.sym} 4820 800 0 0 {name=l130 lab=VSS}
T {vfloor to VSS while en is low} 4860 780 0 0 0.2 0.2 {}
T {ready} 0 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MD1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l131 lab=rd}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l133 lab=vbn}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l134 lab=VSS}
T {one eighth of a tail: trips near 10 uA a tail} 460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MD2 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l136 lab=rd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l137 lab=pb}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l138 lab=VDD}
T {about 1.2 uA pull-up} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l140 lab=rd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l141 lab=en}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l144 lab=rdb}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l145 lab=rd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MD5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l147 lab=rdb}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l149 lab=rd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l152 lab=rdc}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l153 lab=rdb}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l156 lab=rdc}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l157 lab=vok}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=MD10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l159 lab=rdc}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l160 lab=nmid}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l161 lab=rdb}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l162 lab=VSS}
T {nand: ready needs both the replica and the supply} 3260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=MD11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 0 {name=l163 lab=nmid}
C {devices/lab_pin.sym} 3620 1230 0 0 {name=l164 lab=nmid2}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l165 lab=vok}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=MD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1170 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 4020 1230 0 0 {name=l168 lab=bias_ready}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l169 lab=rdc}
C {devices/lab_pin.sym} 4020 1200 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=MD9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1170 0 0 {name=l171 lab=bias_ready}
C {devices/lab_pin.sym} 4420 1230 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l173 lab=rdc}
C {devices/lab_pin.sym} 4420 1200 0 0 {name=l174 lab=VSS}
T {supply detector} 0 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=RS1 L=87 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l175 lab=rtop}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l176 lab=dv}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RS2 L=153.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l178 lab=dv}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l179 lab=dh}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l180 lab=VSS}
T {with RS1: ready rises near 1.49 V and falls near 1.44 V at ss_cold; 87 um also keeps the rising trip under 1.62 V at ss, 105 C with low poly resistance} 840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MS1 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l181 lab=sd}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l183 lab=dv}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l184 lab=VSS}
T {W/L = 1.5 at 30 uA, the current density that sets the trips; L=2 keeps the gate on dv small} 1260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MS2 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l186 lab=sd}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l187 lab=spd}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l188 lab=VDD}
T {half of MS9: 30 uA into the comparator} 1660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l190 lab=sd}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l191 lab=en}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l194 lab=vok}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l195 lab=sd}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MS5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l197 lab=vok}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l199 lab=sd}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MS8 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l218 lab=spd}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l220 lab=nref}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l221 lab=VSS}
T {own mirror of the reference, 60 uA; L=2 for matching; three times the old current slews the MS9 and MS2 gates in about 10 ns} 3260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1600 0 0 {name=MS9 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1570 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 3620 1630 0 0 {name=l223 lab=spd}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=l224 lab=spd}
C {devices/lab_pin.sym} 3620 1600 0 0 {name=l225 lab=VDD}
T {wide diode with short L: the mirror stays saturated down to 1.1 V, so the comparator never reads a starved supply as good} 3660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1600 0 0 {name=MS10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1570 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 4020 1630 0 0 {name=l227 lab=spd}
C {devices/lab_pin.sym} 3980 1600 0 0 {name=l228 lab=en}
C {devices/lab_pin.sym} 4020 1600 0 0 {name=l229 lab=VDD}
T {holds the detector mirror off while en is low} 4060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1900 0 0 {name=RS3 L=3.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l201 lab=dh}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l203 lab=VSS}
T {shorted while the supply is low, which raises the rising trip by about 50 mV} -60 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MSH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l204 lab=dh}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l205 lab=vokb}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l207 lab=VSS}
T {hysteresis switch} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MS6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l208 lab=vokb}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l209 lab=vok}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l211 lab=VSS}
T {static signal} -60 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l212 lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l213 lab=vok}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l214 lab=vokb}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l215 lab=VDD}
T {static signal} -60 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3100 0 0 {name=CSF model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l216 lab=dv}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l217 lab=VSS}
T {about 4 ns with the divider: a supply glitch of a few ns does not trip ready} -60 3150 0 0 0.2 0.2 {}
T {start delay} 0 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3600 0 0 {name=RDL L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l601 lab=rdb}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l602 lab=ed}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l603 lab=VSS}
T {about 95 kohm: with CDL, ready waits 9 to 13 ns after the replica regulates, so vctrl reaches V_floor first} -60 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3600 0 0 {name=CDL model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3570 0 0 {name=l604 lab=ed}
C {devices/lab_pin.sym} 400 3630 0 0 {name=l605 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MDR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l606 lab=ed}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l607 lab=rd}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l608 lab=VSS}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l609 lab=VSS}
T {empties CDL while the replica is not ready, so even a short EN pulse restarts the delay} 740 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=MDE1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l610 lab=edb}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l611 lab=ed}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l612 lab=VSS}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l613 lab=VSS}
T {threshold near VDD - |Vtp|: the fast corners, where the RC is short, cross later, which evens out the delay} 1140 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3600 0 0 {name=MDE2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3630 0 0 {name=l614 lab=edb}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l615 lab=ed}
C {devices/lab_pin.sym} 1620 3570 0 0 {name=l616 lab=VDD}
C {devices/lab_pin.sym} 1620 3600 0 0 {name=l617 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3600 0 0 {name=MDE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3570 0 0 {name=l618 lab=edd}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l619 lab=edb}
C {devices/lab_pin.sym} 2020 3630 0 0 {name=l620 lab=VSS}
C {devices/lab_pin.sym} 2020 3600 0 0 {name=l621 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3600 0 0 {name=MDE4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3630 0 0 {name=l622 lab=edd}
C {devices/lab_pin.sym} 2380 3600 0 0 {name=l623 lab=edb}
C {devices/lab_pin.sym} 2420 3570 0 0 {name=l624 lab=VDD}
C {devices/lab_pin.sym} 2420 3600 0 0 {name=l625 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3600 0 0 {name=MD12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3570 0 0 {name=l626 lab=nmid2}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l627 lab=edd}
C {devices/lab_pin.sym} 2820 3630 0 0 {name=l628 lab=VSS}
C {devices/lab_pin.sym} 2820 3600 0 0 {name=l629 lab=VSS}
T {third nand input: the start delay} 2740 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 3600 0 0 {name=MD13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 3630 0 0 {name=l630 lab=rdc}
C {devices/lab_pin.sym} 3180 3600 0 0 {name=l631 lab=edd}
C {devices/lab_pin.sym} 3220 3570 0 0 {name=l632 lab=VDD}
C {devices/lab_pin.sym} 3220 3600 0 0 {name=l633 lab=VDD}
