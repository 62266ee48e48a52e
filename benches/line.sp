line: delay line and replica bias against vctrl
.include $ROOT/spice/rakto_capture.spice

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
xbias en vctrl vbn vbn vfloor icp ready VDDB VSS rakto_bias
xcpdiode icp icp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore refp refn vctrl vbn VDDC VSS tap0_p tap0_n tap5_p tap5_n tap16_p tap16_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n rakto_core

* capture array with its phase runs, HIT held low, preamplifiers on their own bias
xcapture VSS VDD ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 hit_late VDD VSS rakto_capture

* fbbuf input pairs on taps 0, 5 and 16
xfbbuf_tap0_p VSS tap0_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap0_n VSS tap0_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap5_p VSS tap5_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap5_n VSS tap5_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap16_p VSS tap16_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbbuf_tap16_n VSS tap16_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset clamp: stand-in switch onto the loop capacitor, precharged to 1.2 V
vpre pre 0 1.2
rpre pre vloop 100meg
cloop vloop VSS 2.3p
vclk clkin 0 pulse(0 {vdd} 1n 50p 50p 20n 40n)
xclkdrv clkin VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_1
xclkdrv2 clkb VSS VSS VDD VDD clamp sky130_fd_sc_hd__inv_4
xclamp vloop clamp vfloor VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load PMOS threshold, constant current of 100 nA W/L into a diode
xvtp dvtp dvtp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
ivtp dvtp 0 1.714u

.control
set num_threads=1
option klu
save v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(vbn) v(VDD) v(dvtp) v(vfloor) v(vloop) v(clamp) i(vddc) i(vddb)
save v(ph0_p) v(ph0_n) v(ph1_p) v(ph1_n) v(ph2_p) v(ph2_n) v(ph3_p) v(ph3_n) v(ph4_p) v(ph4_n) v(ph5_p) v(ph5_n)
save v(ph6_p) v(ph6_n) v(ph7_p) v(ph7_n) v(ph8_p) v(ph8_n) v(ph9_p) v(ph9_n) v(ph10_p) v(ph10_n) v(ph11_p) v(ph11_n)
save v(ph12_p) v(ph12_n) v(ph13_p) v(ph13_n) v(ph14_p) v(ph14_n) v(ph15_p) v(ph15_n) v(ph16_p) v(ph16_n) v(ph17_p) v(ph17_n)
save v(ph18_p) v(ph18_n) v(ph19_p) v(ph19_n) v(ph20_p) v(ph20_n) v(ph21_p) v(ph21_n) v(ph22_p) v(ph22_n) v(ph23_p) v(ph23_n)
save v(ph24_p) v(ph24_n) v(ph25_p) v(ph25_n) v(ph26_p) v(ph26_n) v(ph27_p) v(ph27_n) v(ph28_p) v(ph28_n) v(ph29_p) v(ph29_n)
save v(ph30_p) v(ph30_n) v(ph31_p) v(ph31_n)

* run the floor with the reset clamp closing at 1 ns
* Every transient gets a maximum step because ngspice otherwise limits its step to the print step.
alter vctl dc = 0.25
tran 10p 8n 0 20p
echo "progress: floor run done"

* measure the threshold and the usable top before the first edge
meas tran vsup avg v(VDD) from=0.1n to=0.2n > /dev/null
meas tran vgate avg v(dvtp) from=0.1n to=0.2n > /dev/null
let vtp = vsup - vgate
let top = vsup - vtp - 0.15
set vtp = "$&vtp"
set top = "$&top"
echo "progress: usable top $top V"

* measure the clamp settling to 10 mV of the idle vfloor
meas tran vfl avg v(vfloor) from=0.3n to=0.9n > /dev/null
let vclamp = v(clamp) - vsup / 2
meas tran tclamp when vclamp=0 rise=1 > /dev/null
let vmiss = abs(v(vloop) - vfl) gt 0.01
let tlast = maximum(time * vmiss)
let clampns = (tlast - tclamp) * 1e9
if tlast gt 7.9e-9
  let clampns = 99999
end
set vfl = "$&vfl"
set clampns = "$&clampns"
echo "progress: vfloor $vfl V, clamp settles in $clampns ns"

* measure the floor delay from tap 0 to tap 16, 99999 marks a line that stopped switching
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
set tfloor = "$&tnow"
echo "progress: vctrl 0.25 V gives $tfloor ps"

* bisect for T/16 between the floor and the usable top
set lo = 0.25
set hi = $top
set taulo = $tfloor
set tauhi = 99999
let vnext = (0.25 + $top) / 2
set vnow = "$&vnext"
set iter = 0
while $iter < 6
  alter vctl dc = $vnow
  tran 10p 5.5n 0 20p
  let d0 = v(tap0_p) - v(tap0_n)
  let d16 = v(tap16_p) - v(tap16_n)
  meas tran sw16 pp d16 from=3n to=5.5n > /dev/null

  * count the tap 16 edges because a slow point can miss its third edge and void the measures
  let pos16 = d16 gt 0
  let last16 = length(pos16) - 1
  let step16 = pos16[1,$&last16] - pos16[0,$&last16 - 1]
  let rises16 = mean(step16 gt 0) * length(step16)
  let falls16 = mean(step16 lt 0) * length(step16)
  let edges = (sw16 gt 0.2) * (rises16 gt 2.5) * (falls16 gt 2.5)
  let tnow = 99999
  if edges > 0.5
    meas tran t0r when d0=0 rise=3 > /dev/null
    meas tran t16r when d16=0 rise=3 > /dev/null
    meas tran t0f when d0=0 fall=3 > /dev/null
    meas tran t16f when d16=0 fall=3 > /dev/null
    let tnow = ((t16r - t0r) + (t16f - t0f)) / 32 * 1e12
  end
  set tnow = "$&tnow"
  echo "progress: vctrl $vnow V gives $tnow ps"
  if $tnow > 78.125
    set hi = $vnow
    set tauhi = $tnow
  else
    set lo = $vnow
    set taulo = $tnow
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

* measure the current at the lock point over one reference period
* A 10 ps maximum step here keeps the phase crossings of the alternation within about 0.1 ps.
alter vctl dc = $vlock
tran 10p 5.5n 0 10p
meas tran icore avg i(vddc) from=2.7n to=3.95n > /dev/null
meas tran ibias avg i(vddb) from=2.7n to=3.95n > /dev/null
let tail = -icore / 19 * 1e6

* measure the phase crossings of the third REF edge, rising and falling averaged
* A failed measure keeps its old value, so each one starts from -1 and any miss voids the figure.
let phasesok = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let dph = v(ph{$k}_p) - v(ph{$k}_n)
  let tphr = -1
  let tphf = -1
  meas tran tphr when dph=0 rise=3 > /dev/null
  meas tran tphf when dph=0 fall=3 > /dev/null
  let phasesok = phasesok * (tphr gt 0) * (tphf gt 0)
  let tph$k = (tphr + tphf) / 2
end

* compare the even bins 0 to 30 with the odd bins 1 to 29, leaving out the wrap bin
let evensum = 0
let oddsum = 0
foreach k 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30
  let next = $k + 1
  set next = "$&next"
  let evensum = evensum + tph{$next} - tph{$k}
end
foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29
  let next = $k + 1
  set next = "$&next"
  let oddsum = oddsum + tph{$next} - tph{$k}
end
let alternation = (evensum / 16 - oddsum / 15) / 39.0625e-12
let midpoint = alternation * 39.0625 / 2
let total = -(icore + ibias) * 1e3
let margin = $top - $vlock
echo "progress: lock point measured"

echo "tau_floor_ps = $tfloor"
echo "vtp_v = $vtp"
echo "usable_top_v = $top"

* print no lock point when the line is slower than T/16 even at the floor
if $taulo > 78.125
  echo "progress: no lock point, $taulo ps at the lowest vctrl tried"
else
  echo "vctrl_lock_v = $vlock"
  echo "lock_margin_v = $&margin"
  echo "tail_ua = $&tail"
  echo "core_ma = $&total"
  if phasesok > 0.5
    echo "alternation_lsb = $&alternation"
    echo "midpoint_error_ps = $&midpoint"
  else
    echo "progress: a phase did not cross three times, no alternation"
  end
end
echo "vfloor_v = $vfl"
echo "clamp_settle_ns = $clampns"
.endc
.end
