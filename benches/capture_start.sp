capture_start: preamplifier bias of the capture array from EN rising

.include $ROOT/spice/rakto_capture.spice

* power the block and the fixtures apart
vdut vdut 0 {vdd}
vdrv vdrv 0 {vdd}

* HIT idle low through a kit clock buffer
xhitdrv 0 0 0 vdrv vdrv hit sky130_fd_sc_hd__clkbuf_4

* EN rises at 5 ns through a kit inverter
vensrc ensrc 0 pulse({vdd} 0 5n 100p 100p 1u 2u)
xen ensrc 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* every phase at the crossing level through the 1 kohm of its interpolator node
vpp spsrc 0 dc {vdd - 0.45}
vpn snsrc 0 dc {vdd - 0.45}
rp0 spsrc pp0 1k
rn0 snsrc pn0 1k
rp1 spsrc pp1 1k
rn1 snsrc pn1 1k
rp2 spsrc pp2 1k
rn2 snsrc pn2 1k
rp3 spsrc pp3 1k
rn3 snsrc pn3 1k
rp4 spsrc pp4 1k
rn4 snsrc pn4 1k
rp5 spsrc pp5 1k
rn5 snsrc pn5 1k
rp6 spsrc pp6 1k
rn6 snsrc pn6 1k
rp7 spsrc pp7 1k
rn7 snsrc pn7 1k
rp8 spsrc pp8 1k
rn8 snsrc pn8 1k
rp9 spsrc pp9 1k
rn9 snsrc pn9 1k
rp10 spsrc pp10 1k
rn10 snsrc pn10 1k
rp11 spsrc pp11 1k
rn11 snsrc pn11 1k
rp12 spsrc pp12 1k
rn12 snsrc pn12 1k
rp13 spsrc pp13 1k
rn13 snsrc pn13 1k
rp14 spsrc pp14 1k
rn14 snsrc pn14 1k
rp15 spsrc pp15 1k
rn15 snsrc pn15 1k
rp16 spsrc pp16 1k
rn16 snsrc pn16 1k
rp17 spsrc pp17 1k
rn17 snsrc pn17 1k
rp18 spsrc pp18 1k
rn18 snsrc pn18 1k
rp19 spsrc pp19 1k
rn19 snsrc pn19 1k
rp20 spsrc pp20 1k
rn20 snsrc pn20 1k
rp21 spsrc pp21 1k
rn21 snsrc pn21 1k
rp22 spsrc pp22 1k
rn22 snsrc pn22 1k
rp23 spsrc pp23 1k
rn23 snsrc pn23 1k
rp24 spsrc pp24 1k
rn24 snsrc pn24 1k
rp25 spsrc pp25 1k
rn25 snsrc pn25 1k
rp26 spsrc pp26 1k
rn26 snsrc pn26 1k
rp27 spsrc pp27 1k
rn27 snsrc pn27 1k
rp28 spsrc pp28 1k
rn28 snsrc pn28 1k
rp29 spsrc pp29 1k
rn29 snsrc pn29 1k
rp30 spsrc pp30 1k
rn30 snsrc pn30 1k
rp31 spsrc pp31 1k
rn31 snsrc pn31 1k
rpd0 spsrc ppdm2 1k
rnd0 snsrc pndm2 1k
rpd1 spsrc ppdm1 1k
rnd1 snsrc pndm1 1k
rpd2 spsrc ppd32 1k
rnd2 snsrc pnd32 1k
rpd3 spsrc ppd33 1k
rnd3 snsrc pnd33 1k

xdut hit en pp0 pn0 pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4 pp5 pn5 pp6 pn6 pp7 pn7 pp8 pn8 pp9 pn9 pp10
+ pn10 pp11 pn11 pp12 pn12 pp13 pn13 pp14 pn14 pp15 pn15 pp16 pn16 pp17 pn17 pp18 pn18 pp19 pn19
+ pp20 pn20 pp21 pn21 pp22 pn22 pp23 pn23 pp24 pn24 pp25 pn25 pp26 pn26 pp27 pn27 pp28 pn28 pp29
+ pn29 pp30 pn30 pp31 pn31 ppdm2 pndm2 ppdm1 pndm1 ppd32 pnd32 ppd33 pnd33 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ q31 hit_late vdut 0 rakto_capture

* start every output latch at q = 0
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0
+ v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0
+ v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0
+ v(q31)=0 v(xdut.q_dm2)=0 v(xdut.q_dm1)=0 v(xdut.q_d32)=0 v(xdut.q_d33)=0

.control
set num_threads=1
option klu
save v(en) v(xdut.nbias) v(vdut)
tran 50p 300n 0 100p
echo "progress: transient done"

* time from EN to the tail bias within 1 % of its final value
let half = v(vdut)[0] / 2
meas tran ten when v(en)=half rise=1 > /dev/null
meas tran nbias_final avg v(xdut.nbias) from=250n to=300n > /dev/null
let miss = abs(v(xdut.nbias) - nbias_final) gt 0.01 * nbias_final
let tsettle = maximum(time * miss)
let settle_ns = (tsettle - ten) * 1e9
echo "nbias_v = $&nbias_final"
echo "settle_ns = $&settle_ns"
.endc
.end
