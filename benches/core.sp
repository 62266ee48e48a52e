core: drawn delay line at the range floor
.include $ROOT/build/xschem/rakto_bias.spice
.include $ROOT/build/xschem/rakto_saff.spice
.include $ROOT/build/xschem/rakto_hitbuf.spice
.include $ROOT/build/xschem/rakto_capbias.spice
.include $ROOT/spice/rakto_capture.spice

* supplies, core measured apart
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vss VSS 0 0

* complementary 800 MHz reference through kit inverters
vsrcp srcp 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1250p)
vsrcn srcn 0 pulse({vdd} 0 0.2n 100p 100p 525p 1250p)
xdrvn srcp VSS VSS VDD VDD refn sky130_fd_sc_hd__inv_4
xdrvp srcn VSS VSS VDD VDD refp sky130_fd_sc_hd__inv_4

* control voltage at the range floor through 1 kohm, vbn from the replica bias
vctl vset 0 0.25
rctl vset vctrl 1k
ven en 0 {vdd}
xbias en vctrl vbn vbn vfloor icp ready VDD VSS rakto_bias
xcpdiode icp icp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core
xcore refp refn vctrl vbn VDDC VSS tap0_p tap0_n tap5_p tap5_n tap16_p tap16_n
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n
+ dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n rakto_core

* capture array with its phase runs, HIT held low
xcapture VSS VDD ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n
+ dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 hit_late VDD VSS rakto_capture

* fbbuf input pairs on taps 0, 5 and 16
xfbbuf_tap0_p VSS tap0_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap0_n VSS tap0_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap5_p VSS tap5_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap5_n VSS tap5_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap16_p VSS tap16_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap16_n VSS tap16_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
option klu
save v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(ph0_p) v(ph0_n) v(ph1_p) v(ph1_n) v(ph2_p) v(ph2_n) v(vbn) i(vddc)

* Every transient gets a maximum step because ngspice otherwise limits its step to the print step.
tran 10p 6n 0 20p
echo "progress: transient done"

* measure the cell delay over taps 0 to 16 on the third rising and falling edges
let d0 = v(tap0_p) - v(tap0_n)
let d16 = v(tap16_p) - v(tap16_n)
meas tran sw16 pp d16 from=3n to=6n > /dev/null
meas tran t0r when d0=0 rise=3 > /dev/null
meas tran t16r when d16=0 rise=3 > /dev/null
meas tran t0f when d0=0 fall=3 > /dev/null
meas tran t16f when d16=0 fall=3 > /dev/null
let tau = ((t16r - t0r) + (t16f - t0f)) / 32 * 1e12

* measure the midpoint: phase 1 against the mean of phases 0 and 2
let e0 = v(ph0_p) - v(ph0_n)
let e1 = v(ph1_p) - v(ph1_n)
let e2 = v(ph2_p) - v(ph2_n)
meas tran p0 when e0=0 rise=3 > /dev/null
meas tran p1 when e1=0 rise=3 > /dev/null
meas tran p2 when e2=0 rise=3 > /dev/null
let midpoint = (p1 - (p0 + p2) / 2) * 1e12

* measure the core current and the bias over one reference period
meas tran icore avg i(vddc) from=4.5n to=5.75n > /dev/null
meas tran vbias avg v(vbn) from=4.5n to=5.75n > /dev/null
let core_ma = -icore * 1e3

echo "tau_floor_ps = $&tau"
echo "midpoint_ps = $&midpoint"
echo "swing16_v = $&sw16"
echo "core_ma = $&core_ma"
echo "vbn_v = $&vbias"
.endc
.end
