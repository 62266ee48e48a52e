rakto_pfd and rakto_cp: charge per cycle against phase error, pairing, reset width and pump currents

.param vlow = 0.25 vlock = 0.9 vtop = 1.2
* integration settings of the convergence run; the make target varies them
.param max_step_ps = 5 gear = 1
.csparam max_step = {max_step_ps * 1e-12}
.csparam use_gear = {gear}
.csparam supply_level = {vdd}

* supply and pump enable
vdd VDD 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* REF with 50 ps edges; rising edges start at 1.0 ns + k * 1.25 ns
vref ref_src 0 pulse(0 {vdd} 1000p 50p 50p 575p 1250p)

* Loop reset falls 350 ps after a REF edge, as from the REF synchroniser
vrst rst_src 0 pwl(0 {vdd} 2600p {vdd} 2650p 0)

* Feedback edges. The first two lead REF edges 2 and 3 by 300 ps, as at start-up. Then
* step j holds one phase error for three cycles: fb edges meet REF edges 4 + 3j to 6 + 3j
* (REF edge n starts at 1.0 ns + n * 1.25 ns) with the error of step j, fb edge minus REF
* edge: -620 (twice), -550, -450, -350, -250, -150, -100, -75, -50, -40 to +40 in 5 ps
* steps, 50, 75, 100, 150, 250, 350, 450, 550 and 620 ps. The errors only rise, so every
* fb edge stays paired with the REF edge after it.
vfb fb_src 0 pwl(0 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0
+ 5380p 0 5430p {vdd} 6005p {vdd} 6055p 0 6630p 0 6680p {vdd} 7255p {vdd} 7305p 0 7880p 0
+ 7930p {vdd} 8505p {vdd} 8555p 0 9130p 0 9180p {vdd} 9755p {vdd} 9805p 0 10380p 0 10430p {vdd}
+ 11005p {vdd} 11055p 0 11630p 0 11680p {vdd} 12255p {vdd} 12305p 0 12950p 0 13000p {vdd}
+ 13575p {vdd} 13625p 0 14200p 0 14250p {vdd} 14825p {vdd} 14875p 0 15450p 0 15500p {vdd}
+ 16075p {vdd} 16125p 0 16800p 0 16850p {vdd} 17425p {vdd} 17475p 0 18050p 0 18100p {vdd}
+ 18675p {vdd} 18725p 0 19300p 0 19350p {vdd} 19925p {vdd} 19975p 0 20650p 0 20700p {vdd}
+ 21275p {vdd} 21325p 0 21900p 0 21950p {vdd} 22525p {vdd} 22575p 0 23150p 0 23200p {vdd}
+ 23775p {vdd} 23825p 0 24500p 0 24550p {vdd} 25125p {vdd} 25175p 0 25750p 0 25800p {vdd}
+ 26375p {vdd} 26425p 0 27000p 0 27050p {vdd} 27625p {vdd} 27675p 0 28350p 0 28400p {vdd}
+ 28975p {vdd} 29025p 0 29600p 0 29650p {vdd} 30225p {vdd} 30275p 0 30850p 0 30900p {vdd}
+ 31475p {vdd} 31525p 0 32150p 0 32200p {vdd} 32775p {vdd} 32825p 0 33400p 0 33450p {vdd}
+ 34025p {vdd} 34075p 0 34650p 0 34700p {vdd} 35275p {vdd} 35325p 0 35925p 0 35975p {vdd}
+ 36550p {vdd} 36600p 0 37175p 0 37225p {vdd} 37800p {vdd} 37850p 0 38425p 0 38475p {vdd}
+ 39050p {vdd} 39100p 0 39700p 0 39750p {vdd} 40325p {vdd} 40375p 0 40950p 0 41000p {vdd}
+ 41575p {vdd} 41625p 0 42200p 0 42250p {vdd} 42825p {vdd} 42875p 0 43460p 0 43510p {vdd}
+ 44085p {vdd} 44135p 0 44710p 0 44760p {vdd} 45335p {vdd} 45385p 0 45960p 0 46010p {vdd}
+ 46585p {vdd} 46635p 0 47215p 0 47265p {vdd} 47840p {vdd} 47890p 0 48465p 0 48515p {vdd}
+ 49090p {vdd} 49140p 0 49715p 0 49765p {vdd} 50340p {vdd} 50390p 0 50970p 0 51020p {vdd}
+ 51595p {vdd} 51645p 0 52220p 0 52270p {vdd} 52845p {vdd} 52895p 0 53470p 0 53520p {vdd}
+ 54095p {vdd} 54145p 0 54725p 0 54775p {vdd} 55350p {vdd} 55400p 0 55975p 0 56025p {vdd}
+ 56600p {vdd} 56650p 0 57225p 0 57275p {vdd} 57850p {vdd} 57900p 0 58480p 0 58530p {vdd}
+ 59105p {vdd} 59155p 0 59730p 0 59780p {vdd} 60355p {vdd} 60405p 0 60980p 0 61030p {vdd}
+ 61605p {vdd} 61655p 0 62235p 0 62285p {vdd} 62860p {vdd} 62910p 0 63485p 0 63535p {vdd}
+ 64110p {vdd} 64160p 0 64735p 0 64785p {vdd} 65360p {vdd} 65410p 0 65990p 0 66040p {vdd}
+ 66615p {vdd} 66665p 0 67240p 0 67290p {vdd} 67865p {vdd} 67915p 0 68490p 0 68540p {vdd}
+ 69115p {vdd} 69165p 0 69745p 0 69795p {vdd} 70370p {vdd} 70420p 0 70995p 0 71045p {vdd}
+ 71620p {vdd} 71670p 0 72245p 0 72295p {vdd} 72870p {vdd} 72920p 0 73500p 0 73550p {vdd}
+ 74125p {vdd} 74175p 0 74750p 0 74800p {vdd} 75375p {vdd} 75425p 0 76000p 0 76050p {vdd}
+ 76625p {vdd} 76675p 0 77255p 0 77305p {vdd} 77880p {vdd} 77930p 0 78505p 0 78555p {vdd}
+ 79130p {vdd} 79180p 0 79755p 0 79805p {vdd} 80380p {vdd} 80430p 0 81010p 0 81060p {vdd}
+ 81635p {vdd} 81685p 0 82260p 0 82310p {vdd} 82885p {vdd} 82935p 0 83510p 0 83560p {vdd}
+ 84135p {vdd} 84185p 0 84765p 0 84815p {vdd} 85390p {vdd} 85440p 0 86015p 0 86065p {vdd}
+ 86640p {vdd} 86690p 0 87265p 0 87315p {vdd} 87890p {vdd} 87940p 0 88520p 0 88570p {vdd}
+ 89145p {vdd} 89195p 0 89770p 0 89820p {vdd} 90395p {vdd} 90445p 0 91020p 0 91070p {vdd}
+ 91645p {vdd} 91695p 0 92275p 0 92325p {vdd} 92900p {vdd} 92950p 0 93525p 0 93575p {vdd}
+ 94150p {vdd} 94200p 0 94775p 0 94825p {vdd} 95400p {vdd} 95450p 0 96030p 0 96080p {vdd}
+ 96655p {vdd} 96705p 0 97280p 0 97330p {vdd} 97905p {vdd} 97955p 0 98530p 0 98580p {vdd}
+ 99155p {vdd} 99205p 0 99785p 0 99835p {vdd} 100410p {vdd} 100460p 0 101035p 0 101085p {vdd}
+ 101660p {vdd} 101710p 0 102285p 0 102335p {vdd} 102910p {vdd} 102960p 0 103540p 0 103590p {vdd}
+ 104165p {vdd} 104215p 0 104790p 0 104840p {vdd} 105415p {vdd} 105465p 0 106040p 0 106090p {vdd}
+ 106665p {vdd} 106715p 0 107300p 0 107350p {vdd} 107925p {vdd} 107975p 0 108550p 0 108600p {vdd}
+ 109175p {vdd} 109225p 0 109800p 0 109850p {vdd} 110425p {vdd} 110475p 0 111075p 0 111125p {vdd}
+ 111700p {vdd} 111750p 0 112325p 0 112375p {vdd} 112950p {vdd} 113000p 0 113575p 0 113625p {vdd}
+ 114200p {vdd} 114250p 0 114850p 0 114900p {vdd} 115475p {vdd} 115525p 0 116100p 0 116150p {vdd}
+ 116725p {vdd} 116775p 0 117350p 0 117400p {vdd} 117975p {vdd} 118025p 0 118650p 0 118700p {vdd}
+ 119275p {vdd} 119325p 0 119900p 0 119950p {vdd} 120525p {vdd} 120575p 0 121150p 0 121200p {vdd}
+ 121775p {vdd} 121825p 0 122500p 0 122550p {vdd} 123125p {vdd} 123175p 0 123750p 0 123800p {vdd}
+ 124375p {vdd} 124425p 0 125000p 0 125050p {vdd} 125625p {vdd} 125675p 0 126350p 0 126400p {vdd}
+ 126975p {vdd} 127025p 0 127600p 0 127650p {vdd} 128225p {vdd} 128275p 0 128850p 0 128900p {vdd}
+ 129475p {vdd} 129525p 0 130200p 0 130250p {vdd} 130825p {vdd} 130875p 0 131450p 0 131500p {vdd}
+ 132075p {vdd} 132125p 0 132700p 0 132750p {vdd} 133325p {vdd} 133375p 0 134050p 0 134100p {vdd}
+ 134675p {vdd} 134725p 0 135300p 0 135350p {vdd} 135925p {vdd} 135975p 0 136550p 0 136600p {vdd}
+ 137175p {vdd} 137225p 0 137870p 0 137920p {vdd} 138495p {vdd} 138545p 0 139120p 0 139170p {vdd}
+ 139745p {vdd} 139795p 0 140370p 0 140420p {vdd} 140995p {vdd} 141045p 0)

* Bias: the lock copy takes icp and vfloor from a rakto_bias of its own. A second rakto_bias,
* its input on the held level so that it does not load the lock copy's vctrl, feeds every
* other pump through a 1:1 mirror of kit devices, because eight copies of the bias made the
* run too slow for its time-out. Each vbn carries the gates of 20 cell tails.
xbias en hold_lock vbn vbn vfloor icp_fan ready VDD 0 rakto_bias
xtails 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=20
xfan_p fan_n icp_fan VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfan_d fan_n fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfan_i icp_fan icp_fan VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* One PFD and CP for each held vctrl (floor, lock and usable top). vctrl is held through
* 100 ohm on the loop capacitor and 1.3 pF of load PMOS gates; the lock copy has its own
* supply for the current figure.
rref_low ref_src ref_low 500
rfb_low fb_src fb_low 500
rrst_low rst_src rst_low 500
xpfd_low ref_low fb_low rst_low up_low upb_low dn_low dnb_low VDD 0 rakto_pfd
xcp_low up_low upb_low dn_low dnb_low rst_low en icp_low vfloor vctrl_low VDD 0 rakto_cp
xfan_low icp_low fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_low VDD vctrl_low VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
rhold_low vctrl_low hold_low 100
vhold_low hold_low 0 {vlow}

vdd_lock VDD_lock 0 {vdd}
rref_lock ref_src ref_lock 500
rfb_lock fb_src fb_lock 500
rrst_lock rst_src rst_lock 500
xpfd_lock ref_lock fb_lock rst_lock up_lock upb_lock dn_lock dnb_lock VDD_lock 0 rakto_pfd
xcp_lock up_lock upb_lock dn_lock dnb_lock rst_lock en icp_lock vfloor_lock vctrl_lock VDD_lock 0 rakto_cp
xbias_lock en vctrl_lock vbn_lock vbn_lock vfloor_lock icp_lock ready_lock VDD 0 rakto_bias
xtails_lock 0 vbn_lock 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=20
xgate_lock VDD vctrl_lock VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
rhold_lock vctrl_lock hold_lock 100
vhold_lock hold_lock 0 {vlock}

rref_top ref_src ref_top 500
rfb_top fb_src fb_top 500
rrst_top rst_src rst_top 500
xpfd_top ref_top fb_top rst_top up_top upb_top dn_top dnb_top VDD 0 rakto_pfd
xcp_top up_top upb_top dn_top dnb_top rst_top en icp_top vfloor vctrl_top VDD 0 rakto_cp
xfan_top icp_top fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_top VDD vctrl_top VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
rhold_top vctrl_top hold_top 100
vhold_top hold_top 0 {vtop}

* Arm case A: lf_rst falls in a REF low phase (3.0 ns), first fb edge 100 ps later
vrst_a rst_src_a 0 pwl(0 {vdd} 3000p {vdd} 3050p 0)
vfb_a fb_src_a 0 pulse(0 {vdd} 650p 50p 50p 575p 1250p)
rref_a ref_src ref_a 500
rfb_a fb_src_a fb_a 500
rrst_a rst_src_a rst_a 500
xpfd_a ref_a fb_a rst_a up_a upb_a dn_a dnb_a VDD 0 rakto_pfd
xcp_a up_a upb_a dn_a dnb_a rst_a en icp_a vfloor vctrl_a VDD 0 rakto_cp
xfan_a icp_a fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_a VDD vctrl_a VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
rhold_a vctrl_a hold_a 100
vhold_a hold_a 0 {vlock}

* Arm case B: lf_rst falls in a REF high phase (2.6 ns), first fb edge 100 ps later, still in REF high
vfb_b fb_src_b 0 pulse(0 {vdd} 250p 50p 50p 575p 1250p)
rref_b ref_src ref_b 500
rfb_b fb_src_b fb_b 500
rrst_b rst_src rst_b 500
xpfd_b ref_b fb_b rst_b up_b upb_b dn_b dnb_b VDD 0 rakto_pfd
xcp_b up_b upb_b dn_b dnb_b rst_b en icp_b vfloor vctrl_b VDD 0 rakto_cp
xfan_b icp_b fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_b VDD vctrl_b VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
rhold_b vctrl_b hold_b 100
vhold_b hold_b 0 {vlock}

* Static pump currents at the lock vctrl, switches driven through 1 kohm
vhi hi_src 0 {vdd}
vlo lo_src 0 0
rhi hi_src hi 1k
rlo lo_src lo 1k
xcp_up hi lo lo hi lo en icp_up vfloor vctrl_up VDD 0 rakto_cp
xfan_up icp_up fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rhold_up vctrl_up hold_up 100
vhold_up hold_up 0 {vlock}
xcp_dn lo hi hi lo lo en icp_dn vfloor vctrl_dn VDD 0 rakto_cp
xfan_dn icp_dn fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rhold_dn vctrl_dn hold_dn 100
vhold_dn hold_dn 0 {vlock}

* Clamp case: vctrl starts at 1.2 V and lf_rst rises at 1.0 ns
vrst_c rst_src_c 0 pwl(0 0 1000p 0 1050p {vdd})
rrst_c rst_src_c rst_c 100
xcp_c lo hi lo hi rst_c en icp_c vfloor vctrl_c VDD 0 rakto_cp
xfan_c icp_c fan_n 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_c VDD vctrl_c VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
.ic v(vctrl_c)=1.2

* Load PMOS threshold, constant current of 100 nA W/L into a diode
xvtp dvtp dvtp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
ivtp dvtp 0 1.714u

.control
set noaskquit
let step = 1e-12
let period = 1250e-12

* Place the lock level near the lock vctrl of each corner
let lock = 0.9
if supply_level lt 1.7
  let lock = 0.5
end
if supply_level gt 1.9
  let lock = 1.15
end

* Find the usable top, VDD - |Vtp| - 0.15 V
op
let top = v(dvtp) - 0.15
set top = "$&top"
set lock = "$&lock"
echo "progress: held vctrl 0.25, $lock and $top V"
alterparam vlock = $lock
alterparam vtop = $top
reset

save VDD up_lock dn_lock up_a dn_a up_b dn_b vctrl_c vfloor vdd_lock#branch vhold_low#branch vhold_lock#branch vhold_top#branch vhold_up#branch vhold_dn#branch
if use_gear eq 1
  option method=gear
end
echo "progress: gear $&use_gear, maximum step $&max_step s"
tran 1p 142n 0 $&max_step
linearize VDD up_lock dn_lock up_a dn_a up_b dn_b vctrl_c vfloor vdd_lock#branch vhold_low#branch vhold_lock#branch vhold_top#branch vhold_up#branch vhold_dn#branch
echo "progress: transient done"
let supply = v(VDD)[0]
let half = supply / 2

* Phase errors of the 36 steps, fb edge minus REF edge, in ps
compose errors values (-620) (-620) (-550) (-450) (-350) (-250) (-150) (-100) (-75) (-50) (-40) (-35) (-30) (-25) (-20) (-15) (-10) (-5) 0 5 10 15 20 25 30 35 40 50 75 100 150 250 350 450 550 620
let steps = length(errors)

foreach level low lock top
  let charge = integ(vhold_{$level}#branch)

  * Integrate the last cycle of each step over one period that starts 50 ps before its first edge
  let cycle = vector(steps) * 0
  let j = 0
  while j lt steps
    let edge = 1000e-12 + (6 + 3 * j) * period + errors[j] * (errors[j] lt 0) * 1e-12 - 50e-12
    let first = floor(edge / step)
    let last = first + floor(period / step)
    let cycle[j] = (charge[last] - charge[first]) * 1e15
    let j = j + 1
  end
  echo "progress: charge per cycle (fC) at vctrl $level: $&cycle"

  * Compare the smallest step gain within +-10 ps with the mean gain from 50 to 100 ps
  * Steps 16 to 20 hold -10 to +10 ps, 7, 9, 27 and 29 hold -100, -50, +50 and +100 ps.
  let outer = (cycle[7] - cycle[9] + cycle[27] - cycle[29]) / 100
  let inner = 1e9
  let j = 16
  while j lt 20
    let gain = (cycle[j] - cycle[j + 1]) / 5
    if gain lt inner
      let inner = gain
    end
    let j = j + 1
  end
  let wide = 1e9
  let j = 10
  while j lt 26
    let gain = (cycle[j] - cycle[j + 1]) / (errors[j + 1] - errors[j])
    if gain lt wide
      let wide = gain
    end
    let j = j + 1
  end
  let ratio = -1
  let wide_ratio = -1
  if outer gt 0
    let ratio = inner / outer
    let wide_ratio = wide / outer
  end
  echo "progress: gain $&inner fC/ps within 10 ps, $&wide within 40 ps, $&outer from 50 to 100 ps"

  * Incremental gain on each side of zero, over 40 ps: steps 10, 18 and 26 hold -40, 0 and +40 ps
  let lead = (cycle[10] - cycle[18]) / 40
  let lag = (cycle[18] - cycle[26]) / 40
  let sides = -1
  if lead gt 0 and lag gt 0
    let sides = lead / lag
    if lag gt lead
      let sides = lag / lead
    end
  end
  echo "gain_lead_{$level}_fc_ps = $&lead"
  echo "gain_lag_{$level}_fc_ps = $&lag"
  echo "gain_sides_{$level} = $&sides"

  * Count steps where the charge does not fall as the error rises, and wrong signs beyond 50 ps
  * Step 0 only settles the pump, so the count starts at step 1.
  let errors_found = 0
  let j = 1
  while j lt steps
    if j lt steps - 1
      if cycle[j + 1] ge cycle[j]
        let errors_found = errors_found + 1
      end
    end
    if errors[j] le -50 and cycle[j] le 0
      let errors_found = errors_found + 1
    end
    if errors[j] ge 50 and cycle[j] ge 0
      let errors_found = errors_found + 1
    end
    let j = j + 1
  end

  * Interpolate the zero of the charge inside the fine steps, else anywhere in the sweep
  let offset = 1000
  let j = steps - 2
  while j ge 1
    if cycle[j] gt 0 and cycle[j + 1] le 0
      let offset = errors[j] + (errors[j + 1] - errors[j]) * cycle[j] / (cycle[j] - cycle[j + 1])
      if errors[j] ge -40 and errors[j + 1] le 40
        break
      end
    end
    let j = j - 1
  end

  echo "gain_ratio = $&ratio"
  echo "gain_ratio_40ps = $&wide_ratio"
  echo "charge_errors = $&errors_found"
  echo "static_offset_{$level}_ps = $&offset"
  let widest_lead = cycle[1]
  let widest_lag = -cycle[steps - 1]
  echo "charge_lead_fc = $&widest_lead"
  echo "discharge_lag_fc = $&widest_lag"
end

* Reset width and current at zero error, last cycle of step 18, on the lock copy
let first = floor((1000e-12 + 60 * period - 50e-12) / step)
let last = first + floor(period / step)
let up_high = v(up_lock) gt half
let dn_high = v(dn_lock) gt half
let reset_width = 0.5 * (mean(up_high[first,last]) + mean(dn_high[first,last])) * 1250
let current = -1e6 * mean(vdd_lock#branch[first,last])

* Static pump currents late in the run
let first_dc = floor(20000p / step)
let last_dc = floor(22000p / step)
let icp_up = -1e6 * mean(vhold_up#branch[first_dc,last_dc])
let icp_dn = 1e6 * mean(vhold_dn#branch[first_dc,last_dc])
let mismatch = 200 * (icp_up - icp_dn) / (icp_up + icp_dn)
echo "progress: pump currents at the lock vctrl: up $&icp_up uA, dn $&icp_dn uA"

* Time from the lf_rst edge until vctrl stays within 10 mV of V_floor
let away = abs(v(vctrl_c) - v(vfloor)) gt 0.01
let clamp_settle = mean(away[floor(1000p / step),last_dc]) * (last_dc * step - 1000p) * 1e9

* Case A: fb edge k (3.175 ns) pairs with REF edge k+1 (3.5 ns); dn must
* be high within 125 ps of the fb edge and wait for that REF edge
let arm_up = v(up_a) gt half
let arm_dn = v(dn_a) gt half
let held_a = mean(arm_up[floor(500p / step),floor(3000p / step)]) + mean(arm_dn[floor(500p / step),floor(3000p / step)])
let early_a = mean(arm_up[floor(3000p / step),floor(3450p / step)])
let waits_a = mean(arm_dn[floor(3300p / step),floor(3450p / step)])
let pulse_a = mean(arm_up[floor(3450p / step),floor(3850p / step)])
let clears_a = mean(arm_dn[floor(3920p / step),floor(4350p / step)])
let next_a = mean(arm_dn[floor(4550p / step),floor(4700p / step)])
echo "progress: arm case A: held $&held_a early up $&early_a dn waits $&waits_a up pulse $&pulse_a dn clears $&clears_a next $&next_a"

* Case B: fb edge k (2.775 ns) arrives in a REF high phase and pairs with REF edge k+1 (3.5 ns)
let arm_up = v(up_b) gt half
let arm_dn = v(dn_b) gt half
let held_b = mean(arm_up[floor(500p / step),floor(2600p / step)]) + mean(arm_dn[floor(500p / step),floor(2600p / step)])
let early_b = mean(arm_up[floor(2600p / step),floor(3450p / step)])
let waits_b = mean(arm_dn[floor(2900p / step),floor(3450p / step)])
let pulse_b = mean(arm_up[floor(3450p / step),floor(3850p / step)])
let clears_b = mean(arm_dn[floor(3920p / step),floor(4000p / step)])
let next_b = mean(arm_dn[floor(4250p / step),floor(4700p / step)])
echo "progress: arm case B: held $&held_b early up $&early_b dn waits $&waits_b up pulse $&pulse_b dn clears $&clears_b next $&next_b"

let arm = 0
if held_a + early_a + clears_a + held_b + early_b + clears_b lt 0.001
  if waits_a + next_a + waits_b + next_b gt 3.999
    if pulse_a gt 0.05 and pulse_b gt 0.05
      let arm = 1
    end
  end
end

echo "reset_width_ps = $&reset_width"
echo "icp_up_ua = $&icp_up"
echo "icp_dn_ua = $&icp_dn"
echo "cp_mismatch_pct = $&mismatch"
echo "pfd_cp_current_ua = $&current"
echo "clamp_settle_ns = $&clamp_settle"
echo "arm_ok = $&arm"
rusage time
.endc

.end
