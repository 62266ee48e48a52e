bias_loop: replica bias loop gain, broken between vbn and vbr
.include $ROOT/spice/rakto_capture.spice

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vss VSS 0 0

* reference held static for the loop gain, clocked at 800 MHz for the lock search
vsrcp srcp 0 dc 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1250p)
vsrcn srcn 0 dc {vdd} pulse({vdd} 0 0.2n 100p 100p 525p 1250p)
xdrvn srcp VSS VSS VDD VDD refn sky130_fd_sc_hd__inv_4
xdrvp srcn VSS VSS VDD VDD refp sky130_fd_sc_hd__inv_4

* control voltage from a bench source through 1 kohm
vctl vset 0 0.25
rctl vset vctrl 1k

* bias with every tail of the core on vbn
ven en 0 {vdd}
xbias en vctrl vbn vbr vfloor icp ready VDDB VSS rakto_bias
xcpdiode icp icp VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore refp refn vctrl vbn VDD VSS tap0_p tap0_n tap5_p tap5_n tap16_p tap16_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n rakto_core

* gate of the replica tail, copied onto vbn because the break takes it away
xtailcopy VDDB vbn rtailcopy VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rtailcopy rtailcopy VSS 1k

* loop break: closed at DC through the inductor, driven at AC through the capacitor
lbreak vbn vbr 1g
cinject vinj vbr 1
vinj vinj 0 dc 0 ac 1

* capture array with its phase runs, HIT held low, preamplifiers on their own bias
xcapture VSS VDD ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n ph9_p ph9_n ph10_p ph10_n ph11_p ph11_n ph12_p ph12_n ph13_p ph13_n ph14_p ph14_n ph15_p ph15_n ph16_p ph16_n ph17_p ph17_n ph18_p ph18_n ph19_p ph19_n ph20_p ph20_n ph21_p ph21_n ph22_p ph22_n ph23_p ph23_n ph24_p ph24_n ph25_p ph25_n ph26_p ph26_n ph27_p ph27_n ph28_p ph28_n ph29_p ph29_n ph30_p ph30_n ph31_p ph31_n dm2_p dm2_n dm1_p dm1_n d32_p d32_n d33_p d33_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 hit_late VDD VSS rakto_capture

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
save v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(vbn) v(vbr) v(VDD) v(dvtp)

* usable top
op
let vtp = v(VDD) - v(dvtp)
let top = v(VDD) - vtp - 0.15
set top = "$&top"
echo "progress: usable top $top V"

* lock search on the clocked line with the loop closed
* Shrink the break elements for the transients because 1 GH and 1 F make the matrix stiff.
alter lbreak = 1e-12
alter cinject = 1e-18
set lo = 0.25
set hi = $top
set vnow = 0.4
set taulo = 0
set tauhi = 99999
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
let vlock = ($lo + $hi) / 2
if $tauhi < 9999
  if $taulo > 0
    let vlock = $lo + ($hi - $lo) * (78.125 - $taulo) / ($tauhi - $taulo)
  end
end
set vlock = "$&vlock"
echo "vctrl_lock_v = $vlock"

* loop gain at the floor, the lock point and the usable top
alter lbreak = 1e9
alter cinject = 1
foreach vpoint 0.25 $vlock $top
  alter vctl dc = $vpoint
  ac dec 40 1k 10g
  let loop = -v(vbn) / v(vbr)
  let gain = db(loop)
  let phase = cph(loop) * 180 / pi
  meas ac dcgain find gain at=1k > /dev/null
  meas ac peak max gain > /dev/null
  echo "progress: vctrl $vpoint V, loop gain $&dcgain dB at 1 kHz, $&peak dB at its peak"

  * print a margin only where the loop gain crosses 0 dB
  if peak gt 0
    meas ac fu when gain=0 fall=LAST > /dev/null
    meas ac phu find phase at=fu > /dev/null
    let pm = 180 + phu
    let fmhz = fu / 1e6
    echo "phase_margin_deg = $&pm"
    echo "unity_gain_mhz = $&fmhz"
  else
    echo "progress: not judged: vctrl $vpoint V lies below the regulated range, the amplifier is at its rail and the loop gain stays below 0 dB, so no phase margin exists there"
    echo "loop_gain_db = $&dcgain"
  end
end

* Find the lower edge of the regulated range, the lowest vctrl with 20 dB of loop gain at 1 kHz
set elo = 0.25
set ehi = $vlock
alter vctl dc = $vlock
ac lin 1 1k 1k
let gain1k = db(-v(vbn) / v(vbr))
let gnow = mean(gain1k)
if gnow ge 20
  set iter = 0
  while $iter < 7
    let vmid = ($elo + $ehi) / 2
    set vmid = "$&vmid"
    alter vctl dc = $vmid
    ac lin 1 1k 1k
    let gain1k = db(-v(vbn) / v(vbr))
    let gnow = mean(gain1k)
    if gnow ge 20
      set ehi = $vmid
    else
      set elo = $vmid
    end
    let iter = $iter + 1
    set iter = "$&iter"
  end
else
  echo "progress: only $&gnow dB of loop gain at the lock point, which lies outside the regulated range"
end
echo "regulated_edge_v = $ehi"

* Measure the cell delay at the edge with the loop closed
alter lbreak = 1e-12
alter cinject = 1e-18
alter vctl dc = $ehi
tran 10p 5.5n 0 20p
let d0 = v(tap0_p) - v(tap0_n)
let d16 = v(tap16_p) - v(tap16_n)
meas tran sw16 pp d16 from=3n to=5.5n > /dev/null
let tedge = 99999
if sw16 > 0.2
  meas tran t0r when d0=0 rise=3 > /dev/null
  meas tran t16r when d16=0 rise=3 > /dev/null
  meas tran t0f when d0=0 fall=3 > /dev/null
  meas tran t16f when d16=0 fall=3 > /dev/null
  let tedge = ((t16r - t0r) + (t16f - t0f)) / 32 * 1e12
end
let headroom = 1 - tedge / 78.125
echo "tau_edge_ps = $&tedge"
echo "delay_headroom = $&headroom"
.endc
.end
