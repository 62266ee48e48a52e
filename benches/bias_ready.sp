bias_ready: time from EN rising to bias_ready at a steady supply

vss VSS 0 0
vdds VDDS 0 {vdd}

* EN rises at 10 ns through a kit inverter
vensrc ensrc 0 pulse({vdd} 0 10n 100p 100p 1u 2u)
xen ensrc VSS VSS VDDS VDDS ens sky130_fd_sc_hd__inv_1

* bias loaded by a static core and the loop capacitor, as in bias_trip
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
save v(VDDS) v(ens) v(readys) v(xbias.vok) v(xbias.rd) v(xbias.spd) v(xbias.dv) v(vctrls) v(vfloors)
tran 100p 200n 0 200p
echo "progress: transient done"

* times from EN to each part of ready
let half = v(VDDS)[0] / 2
meas tran ten when v(ens)=half rise=1 > /dev/null
meas tran tvok when v(xbias.vok)=half rise=1 from=ten > /dev/null
meas tran trep when v(xbias.rd)=half fall=1 from=ten > /dev/null
meas tran tready when v(readys)=half rise=1 from=ten > /dev/null
let supply_ns = (tvok - ten) * 1e9
let replica_ns = (trep - ten) * 1e9
let ready_ns = (tready - ten) * 1e9
echo "supply_ok_ns = $&supply_ns"
echo "replica_ok_ns = $&replica_ns"
echo "ready_ns = $&ready_ns"
.endc
.end
