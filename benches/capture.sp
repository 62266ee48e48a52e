Capture array with imitated phases and a HIT sweep

.include $ROOT/spice/rakto_capture.spice

.param period=1.25n lsb={period/32} ramp=250p swing=0.9 edge=100p
.param first=0.5n lead=0.34n

* power the block and the fixtures apart
vdut vdut 0 {vdd}
vdrv vdrv 0 {vdd}

* place HIT events 5 ns apart, each mid-bin of one code
.param e0={2.5n+first+3.5*lsb-lead}
.param e1={7.5n+first+12.5*lsb-lead}
.param e2={12.5n+first+22.5*lsb-lead}
.param e3={17.5n+first+31.5*lsb-lead}
.param e4={22.5n+first+3.5*lsb-lead}
vhit hitsrc 0 pwl(0 0
+ {e0} 0 {e0+edge} {vdd} {e0+2.5n} {vdd} {e0+2.5n+edge} 0
+ {e1} 0 {e1+edge} {vdd} {e1+2.5n} {vdd} {e1+2.5n+edge} 0
+ {e2} 0 {e2+edge} {vdd} {e2+2.5n} {vdd} {e2+2.5n+edge} 0
+ {e3} 0 {e3+edge} {vdd} {e3+2.5n} {vdd} {e3+2.5n+edge} 0
+ {e4} 0 {e4+edge} {vdd} {e4+2.5n} {vdd} {e4+2.5n+edge} 0
+ )
rhit hitsrc hitdrv 50
xhitdrv hitdrv 0 0 vdrv vdrv hit sky130_fd_sc_hd__clkbuf_4

* drive the phases 39 ps apart, each through the 1 kohm of its interpolator node
vp0 sp0 0 pulse({vdd-swing} {vdd} {first-ramp/2+0*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn0 sn0 0 pulse({vdd} {vdd-swing} {first-ramp/2+0*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp0 sp0 pp0 1k
rn0 sn0 pn0 1k
vp1 sp1 0 pulse({vdd-swing} {vdd} {first-ramp/2+1*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn1 sn1 0 pulse({vdd} {vdd-swing} {first-ramp/2+1*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp1 sp1 pp1 1k
rn1 sn1 pn1 1k
vp2 sp2 0 pulse({vdd-swing} {vdd} {first-ramp/2+2*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn2 sn2 0 pulse({vdd} {vdd-swing} {first-ramp/2+2*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp2 sp2 pp2 1k
rn2 sn2 pn2 1k
vp3 sp3 0 pulse({vdd-swing} {vdd} {first-ramp/2+3*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn3 sn3 0 pulse({vdd} {vdd-swing} {first-ramp/2+3*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp3 sp3 pp3 1k
rn3 sn3 pn3 1k
vp4 sp4 0 pulse({vdd-swing} {vdd} {first-ramp/2+4*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn4 sn4 0 pulse({vdd} {vdd-swing} {first-ramp/2+4*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp4 sp4 pp4 1k
rn4 sn4 pn4 1k
vp5 sp5 0 pulse({vdd-swing} {vdd} {first-ramp/2+5*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn5 sn5 0 pulse({vdd} {vdd-swing} {first-ramp/2+5*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp5 sp5 pp5 1k
rn5 sn5 pn5 1k
vp6 sp6 0 pulse({vdd-swing} {vdd} {first-ramp/2+6*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn6 sn6 0 pulse({vdd} {vdd-swing} {first-ramp/2+6*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp6 sp6 pp6 1k
rn6 sn6 pn6 1k
vp7 sp7 0 pulse({vdd-swing} {vdd} {first-ramp/2+7*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn7 sn7 0 pulse({vdd} {vdd-swing} {first-ramp/2+7*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp7 sp7 pp7 1k
rn7 sn7 pn7 1k
vp8 sp8 0 pulse({vdd-swing} {vdd} {first-ramp/2+8*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn8 sn8 0 pulse({vdd} {vdd-swing} {first-ramp/2+8*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp8 sp8 pp8 1k
rn8 sn8 pn8 1k
vp9 sp9 0 pulse({vdd-swing} {vdd} {first-ramp/2+9*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn9 sn9 0 pulse({vdd} {vdd-swing} {first-ramp/2+9*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp9 sp9 pp9 1k
rn9 sn9 pn9 1k
vp10 sp10 0 pulse({vdd-swing} {vdd} {first-ramp/2+10*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn10 sn10 0 pulse({vdd} {vdd-swing} {first-ramp/2+10*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp10 sp10 pp10 1k
rn10 sn10 pn10 1k
vp11 sp11 0 pulse({vdd-swing} {vdd} {first-ramp/2+11*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn11 sn11 0 pulse({vdd} {vdd-swing} {first-ramp/2+11*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp11 sp11 pp11 1k
rn11 sn11 pn11 1k
vp12 sp12 0 pulse({vdd-swing} {vdd} {first-ramp/2+12*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn12 sn12 0 pulse({vdd} {vdd-swing} {first-ramp/2+12*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp12 sp12 pp12 1k
rn12 sn12 pn12 1k
vp13 sp13 0 pulse({vdd-swing} {vdd} {first-ramp/2+13*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn13 sn13 0 pulse({vdd} {vdd-swing} {first-ramp/2+13*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp13 sp13 pp13 1k
rn13 sn13 pn13 1k
vp14 sp14 0 pulse({vdd-swing} {vdd} {first-ramp/2+14*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn14 sn14 0 pulse({vdd} {vdd-swing} {first-ramp/2+14*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp14 sp14 pp14 1k
rn14 sn14 pn14 1k
vp15 sp15 0 pulse({vdd-swing} {vdd} {first-ramp/2+15*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn15 sn15 0 pulse({vdd} {vdd-swing} {first-ramp/2+15*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp15 sp15 pp15 1k
rn15 sn15 pn15 1k
vp16 sp16 0 pulse({vdd-swing} {vdd} {first-ramp/2+16*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn16 sn16 0 pulse({vdd} {vdd-swing} {first-ramp/2+16*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp16 sp16 pp16 1k
rn16 sn16 pn16 1k
vp17 sp17 0 pulse({vdd-swing} {vdd} {first-ramp/2+17*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn17 sn17 0 pulse({vdd} {vdd-swing} {first-ramp/2+17*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp17 sp17 pp17 1k
rn17 sn17 pn17 1k
vp18 sp18 0 pulse({vdd-swing} {vdd} {first-ramp/2+18*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn18 sn18 0 pulse({vdd} {vdd-swing} {first-ramp/2+18*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp18 sp18 pp18 1k
rn18 sn18 pn18 1k
vp19 sp19 0 pulse({vdd-swing} {vdd} {first-ramp/2+19*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn19 sn19 0 pulse({vdd} {vdd-swing} {first-ramp/2+19*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp19 sp19 pp19 1k
rn19 sn19 pn19 1k
vp20 sp20 0 pulse({vdd-swing} {vdd} {first-ramp/2+20*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn20 sn20 0 pulse({vdd} {vdd-swing} {first-ramp/2+20*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp20 sp20 pp20 1k
rn20 sn20 pn20 1k
vp21 sp21 0 pulse({vdd-swing} {vdd} {first-ramp/2+21*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn21 sn21 0 pulse({vdd} {vdd-swing} {first-ramp/2+21*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp21 sp21 pp21 1k
rn21 sn21 pn21 1k
vp22 sp22 0 pulse({vdd-swing} {vdd} {first-ramp/2+22*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn22 sn22 0 pulse({vdd} {vdd-swing} {first-ramp/2+22*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp22 sp22 pp22 1k
rn22 sn22 pn22 1k
vp23 sp23 0 pulse({vdd-swing} {vdd} {first-ramp/2+23*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn23 sn23 0 pulse({vdd} {vdd-swing} {first-ramp/2+23*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp23 sp23 pp23 1k
rn23 sn23 pn23 1k
vp24 sp24 0 pulse({vdd-swing} {vdd} {first-ramp/2+24*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn24 sn24 0 pulse({vdd} {vdd-swing} {first-ramp/2+24*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp24 sp24 pp24 1k
rn24 sn24 pn24 1k
vp25 sp25 0 pulse({vdd-swing} {vdd} {first-ramp/2+25*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn25 sn25 0 pulse({vdd} {vdd-swing} {first-ramp/2+25*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp25 sp25 pp25 1k
rn25 sn25 pn25 1k
vp26 sp26 0 pulse({vdd-swing} {vdd} {first-ramp/2+26*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn26 sn26 0 pulse({vdd} {vdd-swing} {first-ramp/2+26*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp26 sp26 pp26 1k
rn26 sn26 pn26 1k
vp27 sp27 0 pulse({vdd-swing} {vdd} {first-ramp/2+27*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn27 sn27 0 pulse({vdd} {vdd-swing} {first-ramp/2+27*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp27 sp27 pp27 1k
rn27 sn27 pn27 1k
vp28 sp28 0 pulse({vdd-swing} {vdd} {first-ramp/2+28*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn28 sn28 0 pulse({vdd} {vdd-swing} {first-ramp/2+28*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp28 sp28 pp28 1k
rn28 sn28 pn28 1k
vp29 sp29 0 pulse({vdd-swing} {vdd} {first-ramp/2+29*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn29 sn29 0 pulse({vdd} {vdd-swing} {first-ramp/2+29*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp29 sp29 pp29 1k
rn29 sn29 pn29 1k
vp30 sp30 0 pulse({vdd-swing} {vdd} {first-ramp/2+30*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn30 sn30 0 pulse({vdd} {vdd-swing} {first-ramp/2+30*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp30 sp30 pp30 1k
rn30 sn30 pn30 1k
vp31 sp31 0 pulse({vdd-swing} {vdd} {first-ramp/2+31*lsb} {ramp} {ramp} {period/2-ramp} {period})
vn31 sn31 0 pulse({vdd} {vdd-swing} {first-ramp/2+31*lsb} {ramp} {ramp} {period/2-ramp} {period})
rp31 sp31 pp31 1k
rn31 sn31 pn31 1k
vpdm2 spdm2 0 pulse({vdd-swing} {vdd} {first-ramp/2+-2*lsb} {ramp} {ramp} {period/2-ramp} {period})
vndm2 sndm2 0 pulse({vdd} {vdd-swing} {first-ramp/2+-2*lsb} {ramp} {ramp} {period/2-ramp} {period})
rpdm2 spdm2 ppdm2 1k
rndm2 sndm2 pndm2 1k
vpdm1 spdm1 0 pulse({vdd-swing} {vdd} {first-ramp/2+-1*lsb} {ramp} {ramp} {period/2-ramp} {period})
vndm1 sndm1 0 pulse({vdd} {vdd-swing} {first-ramp/2+-1*lsb} {ramp} {ramp} {period/2-ramp} {period})
rpdm1 spdm1 ppdm1 1k
rndm1 sndm1 pndm1 1k
vpd32 spd32 0 pulse({vdd-swing} {vdd} {first-ramp/2+32*lsb} {ramp} {ramp} {period/2-ramp} {period})
vnd32 snd32 0 pulse({vdd} {vdd-swing} {first-ramp/2+32*lsb} {ramp} {ramp} {period/2-ramp} {period})
rpd32 spd32 ppd32 1k
rnd32 snd32 pnd32 1k
vpd33 spd33 0 pulse({vdd-swing} {vdd} {first-ramp/2+33*lsb} {ramp} {ramp} {period/2-ramp} {period})
vnd33 snd33 0 pulse({vdd} {vdd-swing} {first-ramp/2+33*lsb} {ramp} {ramp} {period/2-ramp} {period})
rpd33 spd33 ppd33 1k
rnd33 snd33 pnd33 1k

* enable the array's own bias
ven ensrc 0 {vdd}
ren ensrc en 1k

* start every output latch at q = 0, so the operating point holds no metastable latch
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0
+ v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0
+ v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0
+ v(q31)=0 v(xdut.q_dm2)=0 v(xdut.q_dm1)=0 v(xdut.q_d32)=0 v(xdut.q_d33)=0

* place the array
xdut hit en pp0 pn0 pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4 pp5 pn5 pp6 pn6 pp7 pn7 pp8 pn8 pp9 pn9 pp10
+ pn10 pp11 pn11 pp12 pn12 pp13 pn13 pp14 pn14 pp15 pn15 pp16 pn16 pp17 pn17 pp18 pn18 pp19 pn19
+ pp20 pn20 pp21 pn21 pp22 pn22 pp23 pn23 pp24 pn24 pp25 pn25 pp26 pn26 pp27 pn27 pp28 pn28 pp29
+ pn29 pp30 pn30 pp31 pn31 ppdm2 pndm2 ppdm1 pndm1 ppd32 pnd32 ppd33 pnd33 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ q31 hit_late vdut 0 rakto_capture

* load each q with a copy of the D input inverter of sky130_fd_sc_hd__dfxtp_1
xdn0 dq0 q0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp0 dq0 q0 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn1 dq1 q1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp1 dq1 q1 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn2 dq2 q2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp2 dq2 q2 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn3 dq3 q3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp3 dq3 q3 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn4 dq4 q4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp4 dq4 q4 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn5 dq5 q5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp5 dq5 q5 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn6 dq6 q6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp6 dq6 q6 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn7 dq7 q7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp7 dq7 q7 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn8 dq8 q8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp8 dq8 q8 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn9 dq9 q9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp9 dq9 q9 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn10 dq10 q10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp10 dq10 q10 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn11 dq11 q11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp11 dq11 q11 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn12 dq12 q12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp12 dq12 q12 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn13 dq13 q13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp13 dq13 q13 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn14 dq14 q14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp14 dq14 q14 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn15 dq15 q15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp15 dq15 q15 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn16 dq16 q16 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp16 dq16 q16 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn17 dq17 q17 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp17 dq17 q17 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn18 dq18 q18 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp18 dq18 q18 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn19 dq19 q19 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp19 dq19 q19 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn20 dq20 q20 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp20 dq20 q20 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn21 dq21 q21 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp21 dq21 q21 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn22 dq22 q22 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp22 dq22 q22 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn23 dq23 q23 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp23 dq23 q23 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn24 dq24 q24 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp24 dq24 q24 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn25 dq25 q25 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp25 dq25 q25 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn26 dq26 q26 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp26 dq26 q26 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn27 dq27 q27 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp27 dq27 q27 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn28 dq28 q28 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp28 dq28 q28 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn29 dq29 q29 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp29 dq29 q29 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn30 dq30 q30 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp30 dq30 q30 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn31 dq31 q31 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdp31 dq31 q31 vdrv vdrv sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* load hit_late with a flop clock pin
xlate hit_late 0 0 0 vdrv vdrv rlate sky130_fd_sc_hd__dfxtp_1

.control
save v(vdut) v(hit) v(hit_late) i(vdut) v(xdut.nbias)
save v(xdut.xs0.ap) v(xdut.xs0.an) v(xdut.xs15.ap) v(xdut.xs15.an) v(xdut.xs31.ap) v(xdut.xs31.an)
save v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
save v(pp0) v(pn0) v(pp1) v(pn1) v(pp2) v(pn2) v(pp3) v(pn3) v(pp4) v(pn4) v(pp5) v(pn5) v(pp6) v(pn6) v(pp7) v(pn7) v(pp8) v(pn8) v(pp9) v(pn9) v(pp10) v(pn10) v(pp11) v(pn11) v(pp12) v(pn12) v(pp13) v(pn13) v(pp14) v(pn14) v(pp15) v(pn15)
save v(pp16) v(pn16) v(pp17) v(pn17) v(pp18) v(pn18) v(pp19) v(pn19) v(pp20) v(pn20) v(pp21) v(pn21) v(pp22) v(pn22) v(pp23) v(pn23) v(pp24) v(pn24) v(pp25) v(pn25) v(pp26) v(pn26) v(pp27) v(pn27) v(pp28) v(pn28) v(pp29) v(pn29) v(pp30) v(pn30) v(pp31) v(pn31)
option klu
tran 10p 24n 0 10p
let nbias_start = v(xdut.nbias)[0]
echo "progress: preamplifier tail bias $&nbias_start V at the start"

* average the latch input common mode over the run, three latches apart
let common = (v(xdut.xs0.ap) + v(xdut.xs0.an) + v(xdut.xs15.ap) + v(xdut.xs15.an) + v(xdut.xs31.ap) + v(xdut.xs31.an)) / 6
meas tran latch_cm avg common from=1n to=24n > /dev/null
let latch_cm_v = latch_cm
let latch_drop_v = v(vdut)[0] - latch_cm
echo "latch_cm_v = $&latch_cm_v"
echo "latch_drop_v = $&latch_drop_v"

echo "checking four HIT events"

let half = v(vdut)[0]/2
let lsb = 1.25e-9/32
let skew = 0
let clk_to_q = 0
let margin = 1
let errors = 0

let k = 1
while k le 4
  meas tran thit when v(hit)=half rise=$&k td=1n > /dev/null
  meas tran tlate when v(hit_late)=half rise=1 td=$&thit > /dev/null
  let tbefore = thit - 0.1e-9
  let tafter = thit + 1.5e-9
  let first_clk = 1
  let last_clk = 0
  let last_q = 0
  let bits = vector(32)*0
  let wrong = vector(3)*0

  * collect the branch clock arrivals
  let b = 0
  while b lt 8
    meas tran tclk when v(xdut.c$&b)=half rise=$&k td=1n > /dev/null
    if tclk lt first_clk
      let first_clk = tclk
    end
    if tclk gt last_clk
      let last_clk = tclk
    end
    let b = b + 1
  end
  if last_clk - first_clk gt skew
    let skew = last_clk - first_clk
  end

  * check each latch against the sign of its input 1 LSB before, at and 1 LSB after its clock
  * The preamplifier delays what the latch sees by about 1 LSB, so the window starts before the clock.
  let i = 0
  while i lt 32
    let b = floor(i/4)
    meas tran tclk when v(xdut.c$&b)=half rise=$&k td=1n > /dev/null
    meas tran qold find v(q$&i) at=$&tbefore > /dev/null
    meas tran qnew find v(q$&i) at=$&tafter > /dev/null
    let bit = qnew gt half
    let bits[i] = bit
    let m = 0
    while m lt 3
      let tsample = tclk + (m - 1)*lsb
      meas tran vp find v(pp$&i) at=$&tsample > /dev/null
      meas tran vn find v(pn$&i) at=$&tsample > /dev/null
      if bit ne (vp gt vn)
        let wrong[m] = wrong[m] + 1
      end
      let m = m + 1
    end
    if (qold gt half) ne bit
      meas tran tq when v(q$&i)=half cross=1 from=$&thit to=$&tafter > /dev/null
      if tq - thit gt clk_to_q
        let clk_to_q = tq - thit
      end
      if tq gt last_q
        let last_q = tq
      end
    end
    let i = i + 1
  end
  let errors = errors + minimum(wrong)
  if last_q gt 0
    if tlate - last_q lt margin
      let margin = tlate - last_q
    end
  end

  * find the code, the last one before a zero
  let code = -1
  let i = 0
  while i lt 32
    let next = i + 1 - 32*floor((i + 1)/32)
    if bits[i] eq 1 and bits[next] eq 0
      let code = i
    end
    let i = i + 1
  end
  echo "event $&k reads code $&code with $&wrong bits off the input at -1, 0 and 1 LSB from the clock"
  let k = k + 1
end

let hit_skew_ps = skew * 1e12
let clk_to_q_ps = clk_to_q * 1e12
let late_margin_ps = margin * 1e12
let code_errors = errors
echo "hit_skew_ps = $&hit_skew_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "late_margin_ps = $&late_margin_ps"
echo "code_errors = $&code_errors"

* average the supply over four whole HIT periods
meas tran tstart when v(hit)=half rise=1 td=1n > /dev/null
meas tran tstop when v(hit)=half rise=5 td=1n > /dev/null
meas tran iavg avg i(vdut) from=$&tstart to=$&tstop > /dev/null
let capture_ma = -iavg * 1e3
echo "capture_ma = $&capture_ma"
.endc
.end
