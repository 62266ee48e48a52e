hit_skew: HIT arrival skew over the latch clocks and preamplifier offsets, per mismatch sample

.include $ROOT/spice/rakto_capture.spice

.csparam supply_level = {vdd}

* power the block and the fixtures apart
vdut vdut 0 {vdd}
vdrv vdrv 0 {vdd}

* one HIT edge with 100 ps edges through a kit clock buffer, after the input ramp
vhit hitsrc 0 pulse(0 {vdd} 21n 100p 100p 2n 4n)
rhit hitsrc hitdrv 50
xhitdrv hitdrv 0 0 vdrv vdrv hit sky130_fd_sc_hd__clkbuf_4

* enable the array's own bias
ven ensrc 0 {vdd}
ren ensrc en 1k

* every phase from one differential source through the 1 kohm of its interpolator node:
* a ramp from -60 to +60 mV over 20 ns with HIT low, then +60 mV for the HIT edge
vpp spsrc 0 pwl(0 {vdd - 0.51} 0.5n {vdd - 0.51} 20.5n {vdd - 0.39})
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

* the array, each q loaded by the D input inverter of sky130_fd_sc_hd__dfxtp_1
xdut hit en pp0 pn0 pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4 pp5 pn5 pp6 pn6 pp7 pn7 pp8 pn8 pp9 pn9 pp10
+ pn10 pp11 pn11 pp12 pn12 pp13 pn13 pp14 pn14 pp15 pn15 pp16 pn16 pp17 pn17 pp18 pn18 pp19 pn19
+ pp20 pn20 pp21 pn21 pp22 pn22 pp23 pn23 pp24 pn24 pp25 pn25 pp26 pn26 pp27 pn27 pp28 pn28 pp29
+ pn29 pp30 pn30 pp31 pn31 ppdm2 pndm2 ppdm1 pndm1 ppd32 pnd32 ppd33 pnd33 q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ q31 hit_late vdut 0 rakto_capture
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
xlate hit_late 0 0 0 vdrv vdrv rlate sky130_fd_sc_hd__dfxtp_1

* start every output latch at q = 0, which helps the operating points of the sweep
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0
+ v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0
+ v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0
+ v(q31)=0 v(xdut.q_dm2)=0 v(xdut.q_dm1)=0 v(xdut.q_d32)=0 v(xdut.q_d33)=0

.control
set num_threads=1
option klu
save all

tran 10p 22.5n 0 20p
echo "progress: transient done"
let middle = supply_level - 0.45

* Find each preamplifier's input offset, where its output difference crosses zero on the ramp
* The ramp runs at 6 mV/ns, slow against the preamplifier, so its delay adds under 1 mV.
let offsets = vector(32) * 0
let i = 0
while i lt 32
  set idx = "$&i"
  let preamp_out = v(xdut.xs{$idx}.ap) - v(xdut.xs{$idx}.an)
  meas tran tcross when preamp_out=0 cross=1 from=0.5n to=20.5n > /dev/null
  let offsets[i] = -60 + 120 * (tcross - 0.5e-9) / 20e-9
  let i = i + 1
end
let offset_max = maximum(abs(offsets))
let offset_mean = mean(offsets)
let offset_sigma = sqrt(mean((offsets - offset_mean) * (offsets - offset_mean)))
echo "progress: preamplifier offsets (mV): $&offsets"
echo "preamp_offset_max_mv = $&offset_max"
echo "preamp_offset_sigma_mv = $&offset_sigma"

* Measure the HIT skew over the eight branch clocks
let half = supply_level / 2
let first_clk = 1
let last_clk = 0
let b = 0
while b lt 8
  meas tran tclk when v(xdut.c$&b)=half rise=1 > /dev/null
  if tclk lt first_clk
    let first_clk = tclk
  end
  if tclk gt last_clk
    let last_clk = tclk
  end
  let b = b + 1
end
let skew = (last_clk - first_clk) * 1e12
echo "hit_skew_ps = $&skew"
.endc
.end
