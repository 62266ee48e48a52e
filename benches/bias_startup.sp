bias_startup: replica bias start-up from EN and from a supply ramp

vss VSS 0 0

* EN step: core held static, vctrl from 0 V clamped to vfloor through a 1 kohm switch onto the 2 pF loop capacitor
vdda VDDA 0 {vdd}
vena enin 0 pulse({vdd} 0 20n 100p 100p 2u 4u)
xena enin VSS VSS VDDA VDDA ena sky130_fd_sc_hd__inv_1
xbiasa ena vctrla vbna vbna vfloora icpa readya VDDA VSS rakto_bias
rclampa vfloora vctrla 1k
cloopa vctrla VSS 2p
xcpa icpa icpa VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrefpa refpa VDDA 1k
rrefna refna VSS 1k
xcorea refpa refna vctrla vbna VDDA VSS tap0_pa tap0_na tap5_pa tap5_na tap16_pa tap16_na ph0_pa ph0_na ph1_pa ph1_na ph2_pa ph2_na ph3_pa ph3_na ph4_pa ph4_na ph5_pa ph5_na ph6_pa ph6_na ph7_pa ph7_na ph8_pa ph8_na ph9_pa ph9_na ph10_pa ph10_na ph11_pa ph11_na ph12_pa ph12_na ph13_pa ph13_na ph14_pa ph14_na ph15_pa ph15_na ph16_pa ph16_na ph17_pa ph17_na ph18_pa ph18_na ph19_pa ph19_na ph20_pa ph20_na ph21_pa ph21_na ph22_pa ph22_na ph23_pa ph23_na ph24_pa ph24_na ph25_pa ph25_na ph26_pa ph26_na ph27_pa ph27_na ph28_pa ph28_na ph29_pa ph29_na ph30_pa ph30_na ph31_pa ph31_na dm2_pa dm2_na dm1_pa dm1_na d32_pa d32_na d33_pa d33_na rakto_core

* supply ramp with EN high
vddb VDDB 0 pwl(0 0 1u {vdd})
xenb VSS VSS VSS VDDB VDDB enb sky130_fd_sc_hd__inv_1
xbiasb enb vctrlb vbnb vbnb vfloorb icpb readyb VDDB VSS rakto_bias
rclampb vfloorb vctrlb 1k
cloopb vctrlb VSS 2p
xcpb icpb icpb VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrefpb refpb VDDB 1k
rrefnb refnb VSS 1k
xcoreb refpb refnb vctrlb vbnb VDDB VSS tap0_pb tap0_nb tap5_pb tap5_nb tap16_pb tap16_nb ph0_pb ph0_nb ph1_pb ph1_nb ph2_pb ph2_nb ph3_pb ph3_nb ph4_pb ph4_nb ph5_pb ph5_nb ph6_pb ph6_nb ph7_pb ph7_nb ph8_pb ph8_nb ph9_pb ph9_nb ph10_pb ph10_nb ph11_pb ph11_nb ph12_pb ph12_nb ph13_pb ph13_nb ph14_pb ph14_nb ph15_pb ph15_nb ph16_pb ph16_nb ph17_pb ph17_nb ph18_pb ph18_nb ph19_pb ph19_nb ph20_pb ph20_nb ph21_pb ph21_nb ph22_pb ph22_nb ph23_pb ph23_nb ph24_pb ph24_nb ph25_pb ph25_nb ph26_pb ph26_nb ph27_pb ph27_nb ph28_pb ph28_nb ph29_pb ph29_nb ph30_pb ph30_nb ph31_pb ph31_nb dm2_pb dm2_nb dm1_pb dm1_nb d32_pb d32_nb d33_pb d33_nb rakto_core

.control
set num_threads=1
option klu
save v(ena) v(vbna) v(VDDB) v(readyb) v(readya) v(vctrla) i(vdda)
tran 100p 1.2u 0 200p uic
echo "progress: transient done"

* settling of vbn after EN
let vdd = maximum(v(VDDB))
let enhalf = v(ena) - vdd / 2
meas tran ten when enhalf=0 rise=1 > /dev/null
meas tran vfinal avg v(vbna) from=1.1u to=1.2u > /dev/null
let vhi = vfinal * 1.01
let vlo = vfinal * 0.99
let tout = ten
meas tran vbnmax max v(vbna) from=ten to=1.2u > /dev/null
if vbnmax > vhi
  meas tran tup when v(vbna)=vhi cross=LAST > /dev/null
  if tup > tout
    let tout = tup
  end
end
meas tran tlow when v(vbna)=vlo cross=LAST > /dev/null
if tlow > tout
  let tout = tlow
end
let settle = (tout - ten) * 1e9

* vctrl reaches V_floor from 0 V before the loop could be released, 4 REF cycles after ready
meas tran vfloor_final avg v(vctrla) from=1.1u to=1.2u > /dev/null
let floor_miss = abs(v(vctrla) - vfloor_final) gt 0.01
let tfloor = maximum(time * floor_miss)
let readyhalf = v(readya) - vdd / 2
meas tran treadya when readyhalf=0 rise=1 > /dev/null
let floor_settle = (tfloor - ten) * 1e9
let floor_margin = (treadya + 5e-9 - tfloor) * 1e9
echo "progress: vctrl within 10 mV of $&vfloor_final V at $&floor_settle ns, ready at $&treadya s"

* ready against the supply ramp
let vddtop = maximum(v(VDDB))
let half = v(readyb) - v(VDDB) / 2
meas tran t90 when v(VDDB)=0.9*vddtop rise=1 > /dev/null
meas tran tready when half=0 rise=1 > /dev/null
meas tran vready find v(VDDB) at=tready > /dev/null
let rampready = (tready - t90) * 1e9

echo "settle_ns = $&settle"
echo "ramp_ready_ns = $&rampready"
echo "ready_vdd_v = $&vready"
echo "floor_settle_ns = $&floor_settle"
echo "floor_margin_ns = $&floor_margin"
.endc
.end
