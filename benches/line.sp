line: delay line and replica bias against vctrl
.include $ROOT/spice/rakto_slice.spice
.include $ROOT/spice/rakto_core.spice

* supplies, core and bias measured apart
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vddb VDDB 0 {vdd}
vss VSS 0 0

* complementary 800 MHz reference through kit inverters
vsrcp srcp 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1250p)
vsrcn srcn 0 pulse({vdd} 0 0.2n 100p 100p 525p 1250p)
xdrvn srcp VSS VSS VDD VDD refn sky130_fd_sc_hd__inv_4
xdrvp srcn VSS VSS VDD VDD refp sky130_fd_sc_hd__inv_4

* control voltage from a bench source through 1 kohm
vctl vset 0 0.25
rctl vset vctrl 1k

* bias and core
ven en 0 {vdd}
xbias en vctrl vbn vfloor icp ready VDDB VSS rakto_bias
xcpdiode icp icp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore refp refn vctrl vbn VDDC VSS tap0_p tap0_n tap5_p tap5_n tap16_p tap16_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n rakto_core

* latch inputs: two nfet_01v8 gates per phase stand in for rakto_saff until it exists
xlatch_ph0_p VSS ph0_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph0_n VSS ph0_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph1_p VSS ph1_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph1_n VSS ph1_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph2_p VSS ph2_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph2_n VSS ph2_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph3_p VSS ph3_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph3_n VSS ph3_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph4_p VSS ph4_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph4_n VSS ph4_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph5_p VSS ph5_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph5_n VSS ph5_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph6_p VSS ph6_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph6_n VSS ph6_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph7_p VSS ph7_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph7_n VSS ph7_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph8_p VSS ph8_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph8_n VSS ph8_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph9_p VSS ph9_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph9_n VSS ph9_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph10_p VSS ph10_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph10_n VSS ph10_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph11_p VSS ph11_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph11_n VSS ph11_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph12_p VSS ph12_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph12_n VSS ph12_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph13_p VSS ph13_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph13_n VSS ph13_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph14_p VSS ph14_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph14_n VSS ph14_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph15_p VSS ph15_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph15_n VSS ph15_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph16_p VSS ph16_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph16_n VSS ph16_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph17_p VSS ph17_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph17_n VSS ph17_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph18_p VSS ph18_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph18_n VSS ph18_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph19_p VSS ph19_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph19_n VSS ph19_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph20_p VSS ph20_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph20_n VSS ph20_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph21_p VSS ph21_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph21_n VSS ph21_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph22_p VSS ph22_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph22_n VSS ph22_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph23_p VSS ph23_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph23_n VSS ph23_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph24_p VSS ph24_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph24_n VSS ph24_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph25_p VSS ph25_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph25_n VSS ph25_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph26_p VSS ph26_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph26_n VSS ph26_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph27_p VSS ph27_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph27_n VSS ph27_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph28_p VSS ph28_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph28_n VSS ph28_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph29_p VSS ph29_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph29_n VSS ph29_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph30_p VSS ph30_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph30_n VSS ph30_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph31_p VSS ph31_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_ph31_n VSS ph31_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_dm2_p VSS dm2_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_dm2_n VSS dm2_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_dm1_p VSS dm1_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_dm1_n VSS dm1_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_d32_p VSS d32_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_d32_n VSS d32_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_d33_p VSS d33_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatch_d33_n VSS d33_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* fbbuf input pairs on taps 0, 5 and 16
xfbbuf_tap0_p VSS tap0_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap0_n VSS tap0_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap5_p VSS tap5_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap5_n VSS tap5_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap16_p VSS tap16_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap16_n VSS tap16_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* load PMOS threshold, constant current of 100 nA W/L into a diode
xvtp dvtp dvtp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
ivtp dvtp 0 1.714u

.control
set num_threads=1
option klu
save v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(vbn) v(VDD) v(dvtp) i(vddc) i(vddb)

* threshold and usable top
tran 5p 0.2n
meas tran vsup avg v(VDD) from=0.1n to=0.2n > /dev/null
meas tran vgate avg v(dvtp) from=0.1n to=0.2n > /dev/null
let vtp = vsup - vgate
let top = vsup - vtp - 0.15
set vtp = "$&vtp"
set top = "$&top"
echo "progress: threshold measured, usable top $top V"

* cell delay from tap 0 to tap 16, 99999 marks a line that stopped switching
set lo = 0.25
set hi = $top
set vnow = 0.25
set tfloor = 99999
set taulo = 99999
set tauhi = 99999
set iter = 0
while $iter < 8
  alter vctl dc = $vnow
  tran 5p 8n
  let d0 = v(tap0_p) - v(tap0_n)
  let d16 = v(tap16_p) - v(tap16_n)
  meas tran sw16 pp d16 from=3n to=8n > /dev/null
  let tnow = 99999
  if sw16 > 0.2
    meas tran t0r when d0=0 rise=3 > /dev/null
    meas tran t16r when d16=0 rise=3 > /dev/null
    meas tran t0f when d0=0 fall=3 > /dev/null
    meas tran t16f when d16=0 fall=3 > /dev/null
    let tnow = ((t16r - t0r) + (t16f - t0f)) / 32 * 1e12
  end
  set tnow = "$&tnow"
  echo "progress: vctrl $vnow V gives $tnow ps"

  * the first pass is the floor, the rest bisect for T/16
  if $iter = 0
    set tfloor = $tnow
    set taulo = $tnow
  else
    if $tnow > 78.125
      set hi = $vnow
      set tauhi = $tnow
    else
      set lo = $vnow
      set taulo = $tnow
    end
  end
  let vnext = ($lo + $hi) / 2
  set vnow = "$&vnext"
  let iter = $iter + 1
  set iter = "$&iter"
end

* interpolate inside the last bracket
let vlock = $lo
if $tauhi < 9999
  let vlock = $lo + ($hi - $lo) * (78.125 - $taulo) / ($tauhi - $taulo)
end
set vlock = "$&vlock"

* current at the lock point
alter vctl dc = $vlock
tran 5p 6n
meas tran icore avg i(vddc) from=3.75n to=5n > /dev/null
meas tran ibias avg i(vddb) from=3.75n to=5n > /dev/null
let tail = -icore / 20 * 1e6
let total = -(icore + ibias) * 1e3
let margin = $top - $vlock

echo "tau_floor_ps = $tfloor"
echo "vctrl_lock_v = $vlock"
echo "vtp_v = $vtp"
echo "usable_top_v = $top"
echo "lock_margin_v = $&margin"
echo "tail_ua = $&tail"
echo "core_ma = $&total"
.endc
.end
