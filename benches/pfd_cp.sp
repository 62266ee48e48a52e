rakto_pfd and rakto_cp: charge per cycle against phase error, pairing, reset width and pump currents

.param vlow = 0.25 vlock = 0.9 vtop = 1.2
.csparam supply_level = {vdd}

* supply, pump enable and floor reference
vdd VDD 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vfloor floor_src 0 0.25
rfloor floor_src vfloor 10k

* REF with 50 ps edges; rising edges start at 1.0 ns + k * 1.25 ns
vref ref_src 0 pulse(0 {vdd} 1000p 50p 50p 575p 1250p)

* Loop reset falls 350 ps after a REF edge, as from the REF synchroniser
vrst rst_src 0 pwl(0 {vdd} 2600p {vdd} 2650p 0)

* Feedback edges. The first two lead REF edges k+1 = 2 and 3 by 300 ps, as at start-up,
* then fb edge k + 4 + j meets REF edge k + 5 + j with the phase error of step j:
* -620 (twice), -550, -450, -350, -250, -150, -100, -75, -50, -40 to +40 in 5 ps steps,
* 50, 75, 100, 150, 250, 350, 450, 550 and 620 ps. The errors only rise, so every
* fb edge stays paired with the REF edge after it.
vfb fb_src 0 pwl(0 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd}
+ 5125p 0 5380p 0 5430p {vdd} 6005p {vdd} 6055p 0 6630p 0 6680p {vdd} 7255p {vdd} 7305p 0
+ 7950p 0 8000p {vdd} 8575p {vdd} 8625p 0 9300p 0 9350p {vdd} 9925p {vdd} 9975p 0 10650p 0
+ 10700p {vdd} 11275p {vdd} 11325p 0 12000p 0 12050p {vdd} 12625p {vdd} 12675p 0 13350p 0
+ 13400p {vdd} 13975p {vdd} 14025p 0 14650p 0 14700p {vdd} 15275p {vdd} 15325p 0 15925p 0
+ 15975p {vdd} 16550p {vdd} 16600p 0 17200p 0 17250p {vdd} 17825p {vdd} 17875p 0 18460p 0
+ 18510p {vdd} 19085p {vdd} 19135p 0 19715p 0 19765p {vdd} 20340p {vdd} 20390p 0 20970p 0
+ 21020p {vdd} 21595p {vdd} 21645p 0 22225p 0 22275p {vdd} 22850p {vdd} 22900p 0 23480p 0
+ 23530p {vdd} 24105p {vdd} 24155p 0 24735p 0 24785p {vdd} 25360p {vdd} 25410p 0 25990p 0
+ 26040p {vdd} 26615p {vdd} 26665p 0 27245p 0 27295p {vdd} 27870p {vdd} 27920p 0 28500p 0
+ 28550p {vdd} 29125p {vdd} 29175p 0 29755p 0 29805p {vdd} 30380p {vdd} 30430p 0 31010p 0
+ 31060p {vdd} 31635p {vdd} 31685p 0 32265p 0 32315p {vdd} 32890p {vdd} 32940p 0 33520p 0
+ 33570p {vdd} 34145p {vdd} 34195p 0 34775p 0 34825p {vdd} 35400p {vdd} 35450p 0 36030p 0
+ 36080p {vdd} 36655p {vdd} 36705p 0 37285p 0 37335p {vdd} 37910p {vdd} 37960p 0 38540p 0
+ 38590p {vdd} 39165p {vdd} 39215p 0 39800p 0 39850p {vdd} 40425p {vdd} 40475p 0 41075p 0
+ 41125p {vdd} 41700p {vdd} 41750p 0 42350p 0 42400p {vdd} 42975p {vdd} 43025p 0 43650p 0
+ 43700p {vdd} 44275p {vdd} 44325p 0 45000p 0 45050p {vdd} 45625p {vdd} 45675p 0 46350p 0
+ 46400p {vdd} 46975p {vdd} 47025p 0 47700p 0 47750p {vdd} 48325p {vdd} 48375p 0 49050p 0
+ 49100p {vdd} 49675p {vdd} 49725p 0 50370p 0 50420p {vdd} 50995p {vdd} 51045p 0)

* One PFD and CP for each held vctrl (floor, lock and usable top), held through 100 ohm
* with 0.3 pF of line gates; the lock copy has its own supply for the current figure
rref_low ref_src ref_low 500
rfb_low fb_src fb_low 500
rrst_low rst_src rst_low 500
xpfd_low ref_low fb_low rst_low up_low upb_low dn_low dnb_low VDD 0 rakto_pfd
xcp_low up_low upb_low dn_low dnb_low rst_low en icp_low vfloor vctrl_low VDD 0 rakto_cp
iicp_low icp_low 0 10u
cline_low vctrl_low 0 0.3p
rhold_low vctrl_low hold_low 100
vhold_low hold_low 0 {vlow}

vdd_lock VDD_lock 0 {vdd}
rref_lock ref_src ref_lock 500
rfb_lock fb_src fb_lock 500
rrst_lock rst_src rst_lock 500
xpfd_lock ref_lock fb_lock rst_lock up_lock upb_lock dn_lock dnb_lock VDD_lock 0 rakto_pfd
xcp_lock up_lock upb_lock dn_lock dnb_lock rst_lock en icp_lock vfloor vctrl_lock VDD_lock 0 rakto_cp
iicp_lock icp_lock 0 10u
cline_lock vctrl_lock 0 0.3p
rhold_lock vctrl_lock hold_lock 100
vhold_lock hold_lock 0 {vlock}

rref_top ref_src ref_top 500
rfb_top fb_src fb_top 500
rrst_top rst_src rst_top 500
xpfd_top ref_top fb_top rst_top up_top upb_top dn_top dnb_top VDD 0 rakto_pfd
xcp_top up_top upb_top dn_top dnb_top rst_top en icp_top vfloor vctrl_top VDD 0 rakto_cp
iicp_top icp_top 0 10u
cline_top vctrl_top 0 0.3p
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
iicp_a icp_a 0 10u
cline_a vctrl_a 0 0.3p
rhold_a vctrl_a hold_a 100
vhold_a hold_a 0 {vlock}

* Arm case B: lf_rst falls in a REF high phase (2.6 ns), first fb edge 100 ps later, still in REF high
vfb_b fb_src_b 0 pulse(0 {vdd} 250p 50p 50p 575p 1250p)
rref_b ref_src ref_b 500
rfb_b fb_src_b fb_b 500
rrst_b rst_src rst_b 500
xpfd_b ref_b fb_b rst_b up_b upb_b dn_b dnb_b VDD 0 rakto_pfd
xcp_b up_b upb_b dn_b dnb_b rst_b en icp_b vfloor vctrl_b VDD 0 rakto_cp
iicp_b icp_b 0 10u
cline_b vctrl_b 0 0.3p
rhold_b vctrl_b hold_b 100
vhold_b hold_b 0 {vlock}

* Static pump currents at the floor and the top, switches driven through 1 kohm
vhi hi_src 0 {vdd}
vlo lo_src 0 0
rhi hi_src hi 1k
rlo lo_src lo 1k
xcp_up_low hi lo lo hi lo en icp_up_low vfloor vctrl_up_low VDD 0 rakto_cp
iicp_up_low icp_up_low 0 10u
rhold_up_low vctrl_up_low hold_up_low 100
vhold_up_low hold_up_low 0 {vlow}
xcp_dn_low lo hi hi lo lo en icp_dn_low vfloor vctrl_dn_low VDD 0 rakto_cp
iicp_dn_low icp_dn_low 0 10u
rhold_dn_low vctrl_dn_low hold_dn_low 100
vhold_dn_low hold_dn_low 0 {vlow}
xcp_up_top hi lo lo hi lo en icp_up_top vfloor vctrl_up_top VDD 0 rakto_cp
iicp_up_top icp_up_top 0 10u
rhold_up_top vctrl_up_top hold_up_top 100
vhold_up_top hold_up_top 0 {vtop}
xcp_dn_top lo hi hi lo lo en icp_dn_top vfloor vctrl_dn_top VDD 0 rakto_cp
iicp_dn_top icp_dn_top 0 10u
rhold_dn_top vctrl_dn_top hold_dn_top 100
vhold_dn_top hold_dn_top 0 {vtop}

* Clamp case: vctrl starts at 1.2 V and lf_rst rises at 1.0 ns; vfloor through 300 ohm
vrst_c rst_src_c 0 pwl(0 0 1000p 0 1050p {vdd})
rrst_c rst_src_c rst_c 100
vfloor_c floor_src_c 0 0.25
rfloor_c floor_src_c vfloor_c 300
xcp_c lo hi lo hi rst_c en icp_c vfloor_c vctrl_c VDD 0 rakto_cp
iicp_c icp_c 0 10u
cline_c vctrl_c 0 0.3p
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

save VDD up_lock dn_lock up_a dn_a up_b dn_b vctrl_c vdd_lock#branch vhold_low#branch vhold_lock#branch vhold_top#branch vhold_up_low#branch vhold_dn_low#branch vhold_up_top#branch vhold_dn_top#branch
tran 1p 51.1n 0 5p
linearize VDD up_lock dn_lock up_a dn_a up_b dn_b vctrl_c vdd_lock#branch vhold_low#branch vhold_lock#branch vhold_top#branch vhold_up_low#branch vhold_dn_low#branch vhold_up_top#branch vhold_dn_top#branch
echo "progress: transient done"
let supply = v(VDD)[0]
let half = supply / 2

* Phase errors of the 36 steps, fb edge minus REF edge, in ps
compose errors values (-620) (-620) (-550) (-450) (-350) (-250) (-150) (-100) (-75) (-50) (-40) (-35) (-30) (-25) (-20) (-15) (-10) (-5) 0 5 10 15 20 25 30 35 40 50 75 100 150 250 350 450 550 620
let steps = length(errors)

foreach level low lock top
  let charge = integ(vhold_{$level}#branch)

  * Integrate each step over one period that starts 50 ps before its first edge
  let cycle = vector(steps) * 0
  let j = 0
  while j lt steps
    let edge = 1000e-12 + (4 + j) * period + errors[j] * (errors[j] lt 0) * 1e-12 - 50e-12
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

* Reset width and current at zero error, step 18, on the lock copy
let first = floor((1000e-12 + 22 * period - 50e-12) / step)
let last = first + floor(period / step)
let up_high = v(up_lock) gt half
let dn_high = v(dn_lock) gt half
let reset_width = 0.5 * (mean(up_high[first,last]) + mean(dn_high[first,last])) * 1250
let current = -1e6 * mean(vdd_lock#branch[first,last])

* Static pump currents late in the run
let first_dc = floor(11000p / step)
let last_dc = floor(12700p / step)
let icp_up_low = -1e6 * mean(vhold_up_low#branch[first_dc,last_dc])
let icp_dn_low = 1e6 * mean(vhold_dn_low#branch[first_dc,last_dc])
let icp_up_top = -1e6 * mean(vhold_up_top#branch[first_dc,last_dc])
let icp_dn_top = 1e6 * mean(vhold_dn_top#branch[first_dc,last_dc])
let mismatch = 200 * (icp_up_top - icp_dn_top) / (icp_up_top + icp_dn_top)
echo "progress: pump currents at the floor: up $&icp_up_low uA, dn $&icp_dn_low uA"
echo "progress: pump currents at the top: up $&icp_up_top uA, dn $&icp_dn_top uA"

* Time from the lf_rst edge until vctrl stays within 10 mV of 0.25 V
let away = abs(v(vctrl_c) - 0.25) gt 0.01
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
echo "icp_up_ua = $&icp_up_top"
echo "icp_dn_ua = $&icp_dn_top"
echo "icp_up_floor_ua = $&icp_up_low"
echo "icp_dn_floor_ua = $&icp_dn_low"
echo "cp_mismatch_pct = $&mismatch"
echo "pfd_cp_current_ua = $&current"
echo "clamp_settle_ns = $&clamp_settle"
echo "arm_ok = $&arm"
rusage time
.endc

.end
