bias_trip: supply detector of bias_ready, falling and rising trip points

vss VSS 0 0

* supply held, then down to 1.1 V and back up, 1 us each way
vdds VDDS 0 pwl(0 {vdd} 0.3u {vdd} 1.3u 1.1 2.3u {vdd} 2.4u {vdd})

* EN high from a kit inverter, bias loaded by a static core and the loop capacitor
xen VSS VSS VSS VDDS VDDS ens sky130_fd_sc_hd__inv_1
xbias ens vctrls vbns vbns vfloors icps readys VDDS VSS rakto_bias
rclamps vfloors vctrls 1k
cloops vctrls VSS 2p
xcps icps icps VDDS VDDS sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrefps refps VDDS 1k
rrefns refns VSS 1k
xcores refps refns vctrls vbns VDDS VSS tap0_ps tap0_ns tap5_ps tap5_ns tap16_ps tap16_ns ph0_ps ph0_ns ph1_ps ph1_ns ph2_ps ph2_ns ph3_ps ph3_ns ph4_ps ph4_ns ph5_ps ph5_ns ph6_ps ph6_ns ph7_ps ph7_ns ph8_ps ph8_ns ph9_ps ph9_ns ph10_ps ph10_ns ph11_ps ph11_ns ph12_ps ph12_ns ph13_ps ph13_ns ph14_ps ph14_ns ph15_ps ph15_ns ph16_ps ph16_ns ph17_ps ph17_ns ph18_ps ph18_ns ph19_ps ph19_ns ph20_ps ph20_ns ph21_ps ph21_ns ph22_ps ph22_ns ph23_ps ph23_ns ph24_ps ph24_ns ph25_ps ph25_ns ph26_ps ph26_ns ph27_ps ph27_ns ph28_ps ph28_ns ph29_ps ph29_ns ph30_ps ph30_ns ph31_ps ph31_ns dm2_ps dm2_ns dm1_ps dm1_ns d32_ps d32_ns d33_ps d33_ns rakto_core

.control
set num_threads=1
option klu
save v(VDDS) v(readys)
tran 1n 2.4u 0 2n
echo "progress: transient done"

* ready must be high at the full supply before the droop starts
let half = v(readys) - v(VDDS) / 2
meas tran ready_start find v(readys) at=0.25u > /dev/null
let start_ok = ready_start gt 0.9 * v(VDDS)[0]
echo "progress: ready at the full supply: $&start_ok"

* trip points on the way down and back up
meas tran tfall when half=0 fall=1 > /dev/null
meas tran vfall find v(VDDS) at=tfall > /dev/null
meas tran trise when half=0 rise=1 from=tfall > /dev/null
meas tran vrise find v(VDDS) at=trise > /dev/null
let hysteresis = (vrise - vfall) * 1e3
if start_ok lt 0.5
  let vfall = 0
  let vrise = 99
end
echo "trip_fall_v = $&vfall"
echo "trip_rise_v = $&vrise"
echo "trip_hysteresis_mv = $&hysteresis"
.endc
.end
