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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {pump reference diode, about 20 uA at tt; lvt leaves MN2 in saturation at ss_cold} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPS L=1 W=4 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pref}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=psrc}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {x18/4 of the diode: 100 uA source for dn} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {x1 copy into the NMOS diode} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {four units of 5 uA, low Vov so the sink works at V_floor} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS L=1 W=4 nf=1 mult=17 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nsnk}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {x17.5/4 of the diode with MNSH: 100 uA sink for up. 18 units carried 6 % more than the source at the lock vctrl (-21 ps of offset at ss_cold), 17 units 8 % less at V_floor (+50 ps at ss_hot)} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNUON L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l69 lab=nsnk}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=up}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l71 lab=vctrl}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {on with up, before upb opens the dump path} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNUOFF L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l77 lab=nsnk}
C {devices/lab_pin.sym} 280 900 0 0 {name=l78 lab=upb}
C {devices/lab_pin.sym} 320 930 0 0 {name=l79 lab=vrep}
C {devices/lab_pin.sym} 320 900 0 0 {name=l80 lab=VSS}
T {dump path; upb lags up by one inverter} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPDON L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l137 lab=vctrl}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l138 lab=dnb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l139 lab=psrc}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l140 lab=VDD}
T {on with dnb, before dnd opens the dump path; W=7.5: at 15 um the lock moved by 30 ps from -40 to 105 C at ff, 1.98 V} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPDOFF L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l145 lab=vrep}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=dnd}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l147 lab=psrc}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l148 lab=VDD}
T {dump path on dnd, one inverter after dnb; as wide as MPDON, so psrc sits at the same level on either side} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=MPAT L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l150 lab=pref}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l151 lab=atail}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l152 lab=VDD}
T {x8/4 of the diode, 40 uA tail: vrep recovers within a cycle} 240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=MPAP L=0.5 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l153 lab=atail}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l154 lab=vctrl}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l155 lab=amir}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l156 lab=VDD}
T {lvt PMOS pair covers vctrl from V_floor up to about 1 V} 540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1800 0 0 {name=MPAN L=0.5 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l157 lab=atail}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l158 lab=vrep}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l159 lab=vrep}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l160 lab=VDD}
T {matches the input device} 840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MNAD L=1 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l161 lab=amir}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l162 lab=amir}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l164 lab=VSS}
T {lvt load keeps amir near vrep at low vctrl} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MNAM L=1 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MNDD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l197 lab=dnd}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l198 lab=dnb}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l200 lab=VSS}
T {delays the dump switch by one stage} -60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MPDD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l202 lab=dnb}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l203 lab=dnd}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l204 lab=VDD}
T {delays the dump switch by one stage} -60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MNAT L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l205 lab=ntail}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l206 lab=nbias}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l208 lab=VSS}
T {x16/4 of the NMOS diode, 80 uA tail of the upper half: at the usable top the follower must also carry the source deficit of the idle pump} -60 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MNAP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l209 lab=pmir}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l210 lab=vctrl}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l211 lab=ntail}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l212 lab=VSS}
T {NMOS pair takes over above the PMOS pair's range, up to the usable top} -60 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=MNAN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l213 lab=vrep}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l214 lab=vrep}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l215 lab=ntail}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l216 lab=VSS}
T {matches the input device} -60 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=MPAD L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l218 lab=pmir}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l219 lab=pmir}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l220 lab=VDD}
T {wide, short lvt load: with L=1 W=8 MPAM went into triode near the top and vrep sat 74 mV under vctrl, so psrc jumped at every switching and the charge kept its sign beyond 50 ps} -60 4250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4500 0 0 {name=MPAM L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l222 lab=pmir}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l223 lab=vrep}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l224 lab=VDD}
T {matches the diode} -60 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=MPI L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l900 lab=VDD}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l901 lab=icp}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l902 lab=icp}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l903 lab=VDD}
T {diode for the bias current, 4 to 9 uA over the corners} -60 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 4800 0 0 {name=MPY L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 4770 0 0 {name=l904 lab=VDD}
C {devices/lab_pin.sym} 280 4800 0 0 {name=l905 lab=icp}
C {devices/lab_pin.sym} 320 4830 0 0 {name=l906 lab=vy}
C {devices/lab_pin.sym} 320 4800 0 0 {name=l907 lab=VDD}
T {biases MN1 with the icp copy} 240 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 4800 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 4770 0 0 {name=l908 lab=vy}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l909 lab=vs}
C {devices/lab_pin.sym} 620 4830 0 0 {name=l910 lab=VSS}
C {devices/lab_pin.sym} 620 4800 0 0 {name=l911 lab=VSS}
T {wide, near weak inversion: vs follows Vth, which tracks the poly corner of RS} 540 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 4800 0 0 {name=MN2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 4770 0 0 {name=l912 lab=pref}
C {devices/lab_pin.sym} 880 4800 0 0 {name=l913 lab=vy}
C {devices/lab_pin.sym} 920 4830 0 0 {name=l914 lab=vs}
C {devices/lab_pin.sym} 920 4800 0 0 {name=l915 lab=VSS}
T {wide follower keeps vy below the MPY headroom at ss_cold} 840 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4800 0 0 {name=MPK L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 4770 0 0 {name=l930 lab=VDD}
C {devices/lab_pin.sym} 2080 4800 0 0 {name=l931 lab=icp}
C {devices/lab_pin.sym} 2120 4830 0 0 {name=l932 lab=pref}
C {devices/lab_pin.sym} 2120 4800 0 0 {name=l933 lab=VDD}
T {1.5 icp into pref: takes off the supply and Vov part that Vgs / RS keeps} 2040 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 4800 0 0 {name=MNSH L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 4770 0 0 {name=l936 lab=nsnk}
C {devices/lab_pin.sym} 2380 4800 0 0 {name=l937 lab=nbias}
C {devices/lab_pin.sym} 2420 4830 0 0 {name=l938 lab=VSS}
C {devices/lab_pin.sym} 2420 4800 0 0 {name=l939 lab=VSS}
T {half unit beside MNS: the sink is 17.5 units} 2340 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4800 0 0 {name=MPENREF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4770 0 0 {name=l916 lab=VDD}
C {devices/lab_pin.sym} 1180 4800 0 0 {name=l917 lab=en}
C {devices/lab_pin.sym} 1220 4830 0 0 {name=l918 lab=pref}
C {devices/lab_pin.sym} 1220 4800 0 0 {name=l919 lab=VDD}
T {EN low turns the pump mirrors off} 1140 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4800 0 0 {name=MNENREF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 4770 0 0 {name=l920 lab=vy}
C {devices/lab_pin.sym} 1480 4800 0 0 {name=l921 lab=enb}
C {devices/lab_pin.sym} 1520 4830 0 0 {name=l922 lab=VSS}
C {devices/lab_pin.sym} 1520 4800 0 0 {name=l923 lab=VSS}
T {EN low turns the reference off} 1440 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 4800 0 0 {name=RS L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 4770 0 0 {name=l924 lab=vs}
C {devices/lab_pin.sym} 1800 4830 0 0 {name=l925 lab=VSS}
C {devices/lab_pin.sym} 1780 4800 0 0 {name=l926 lab=VSS}
T {about 20 kohm: Vgs(MN1) / RS less 1.5 icp sets 20 uA within +-16 % over the corners, where icp spreads by 2.1} 1740 4850 0 0 0.2 0.2 {}
