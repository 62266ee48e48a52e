rakto_pfd and rakto_cp: pairing, reset width, pump currents and static offset

.param vhold = 0.9
.csparam supply_level = {vdd}

* Supply, pump enable and floor reference
vdd VDD 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vfloor floor_src 0 0.25
rfloor floor_src vfloor 10k

* REF with 50 ps edges; rising edges start at 1.0 ns + k * 1.25 ns
vref ref_src 0 pulse(0 {vdd} 1000p 50p 50p 575p 1250p)

* Loop reset falls 350 ps after a REF edge, as from the REF synchroniser
vrst rst_src 0 pwl(0 {vdd} 2600p {vdd} 2650p 0)

* Offset cases (fb edge minus REF edge). The first two fb edges lead their
* REF edges by 300 ps, as at start-up, so the PFD pairs fb edge k with REF
* edge k+1; from 6.0 ns the fb edges repeat at the set offset.
vfb_m100 fb_src_m100 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 5900p 0 5950p {vdd} 6525p {vdd} 6575p 0 6950p 0 r=5700p)
vfb_m20 fb_src_m20 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 5980p 0 6030p {vdd} 6605p {vdd} 6655p 0 6950p 0 r=5700p)
vfb_z0 fb_src_z0 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 6000p 0 6050p {vdd} 6625p {vdd} 6675p 0 6950p 0 r=5700p)
vfb_p20 fb_src_p20 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 6020p 0 6070p {vdd} 6645p {vdd} 6695p 0 6950p 0 r=5700p)
vfb_p100 fb_src_p100 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 6100p 0 6150p {vdd} 6725p {vdd} 6775p 0 6950p 0 r=5700p)

* Each offset case: PFD and CP, vctrl held at vhold through 100 ohm, 0.3 pF of line gates
rref_m100 ref_src ref_m100 500
rfb_m100 fb_src_m100 fb_m100 500
rrst_m100 rst_src rst_m100 500
xpfd_m100 ref_m100 fb_m100 rst_m100 up_m100 upb_m100 dn_m100 dnb_m100 VDD 0 rakto_pfd
xcp_m100 up_m100 upb_m100 dn_m100 dnb_m100 rst_m100 en icp_m100 vfloor vctrl_m100 VDD 0 rakto_cp
iicp_m100 icp_m100 0 10u
cline_m100 vctrl_m100 0 0.3p
rhold_m100 vctrl_m100 hold_m100 100
vhold_m100 hold_m100 0 {vhold}

rref_m20 ref_src ref_m20 500
rfb_m20 fb_src_m20 fb_m20 500
rrst_m20 rst_src rst_m20 500
xpfd_m20 ref_m20 fb_m20 rst_m20 up_m20 upb_m20 dn_m20 dnb_m20 VDD 0 rakto_pfd
xcp_m20 up_m20 upb_m20 dn_m20 dnb_m20 rst_m20 en icp_m20 vfloor vctrl_m20 VDD 0 rakto_cp
iicp_m20 icp_m20 0 10u
cline_m20 vctrl_m20 0 0.3p
rhold_m20 vctrl_m20 hold_m20 100
vhold_m20 hold_m20 0 {vhold}

* The zero-offset case has its own supply for the current figure
vdd_z0 VDD_z0 0 {vdd}
rref_z0 ref_src ref_z0 500
rfb_z0 fb_src_z0 fb_z0 500
rrst_z0 rst_src rst_z0 500
xpfd_z0 ref_z0 fb_z0 rst_z0 up_z0 upb_z0 dn_z0 dnb_z0 VDD_z0 0 rakto_pfd
xcp_z0 up_z0 upb_z0 dn_z0 dnb_z0 rst_z0 en icp_z0 vfloor vctrl_z0 VDD_z0 0 rakto_cp
iicp_z0 icp_z0 0 10u
cline_z0 vctrl_z0 0 0.3p
rhold_z0 vctrl_z0 hold_z0 100
vhold_z0 hold_z0 0 {vhold}

rref_p20 ref_src ref_p20 500
rfb_p20 fb_src_p20 fb_p20 500
rrst_p20 rst_src rst_p20 500
xpfd_p20 ref_p20 fb_p20 rst_p20 up_p20 upb_p20 dn_p20 dnb_p20 VDD 0 rakto_pfd
xcp_p20 up_p20 upb_p20 dn_p20 dnb_p20 rst_p20 en icp_p20 vfloor vctrl_p20 VDD 0 rakto_cp
iicp_p20 icp_p20 0 10u
cline_p20 vctrl_p20 0 0.3p
rhold_p20 vctrl_p20 hold_p20 100
vhold_p20 hold_p20 0 {vhold}

rref_p100 ref_src ref_p100 500
rfb_p100 fb_src_p100 fb_p100 500
rrst_p100 rst_src rst_p100 500
xpfd_p100 ref_p100 fb_p100 rst_p100 up_p100 upb_p100 dn_p100 dnb_p100 VDD 0 rakto_pfd
xcp_p100 up_p100 upb_p100 dn_p100 dnb_p100 rst_p100 en icp_p100 vfloor vctrl_p100 VDD 0 rakto_cp
iicp_p100 icp_p100 0 10u
cline_p100 vctrl_p100 0 0.3p
rhold_p100 vctrl_p100 hold_p100 100
vhold_p100 hold_p100 0 {vhold}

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
vhold_a hold_a 0 {vhold}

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
vhold_b hold_b 0 {vhold}

* Static pump currents, switches driven through 1 kohm
vhi hi_src 0 {vdd}
vlo lo_src 0 0
rhi hi_src hi 1k
rlo lo_src lo 1k
xcp_up hi lo lo hi lo en icp_up vfloor vctrl_up VDD 0 rakto_cp
iicp_up icp_up 0 10u
rhold_up vctrl_up hold_up 100
vhold_up hold_up 0 {vhold}
xcp_dn lo hi hi lo lo en icp_dn vfloor vctrl_dn VDD 0 rakto_cp
iicp_dn icp_dn 0 10u
rhold_dn vctrl_dn hold_dn 100
vhold_dn hold_dn 0 {vhold}

* Clamp case: vctrl starts at 1.2 V and lf_rst rises at 1.0 ns; vfloor through 300 ohm
vrst_c rst_src_c 0 pwl(0 0 1000p 0 1050p {vdd})
rrst_c rst_src_c rst_c 100
vfloor_c floor_src_c 0 0.25
rfloor_c floor_src_c vfloor_c 300
xcp_c lo hi lo hi rst_c en icp_c vfloor_c vctrl_c VDD 0 rakto_cp
iicp_c icp_c 0 10u
cline_c vctrl_c 0 0.3p
.ic v(vctrl_c)=1.2

.control
set noaskquit
let step = 1e-12

* Pick the held vctrl points around the corner's lock level
if supply_level lt 1.7
  set levels = ( 0.45 0.5 0.55 )
  let middle = 0.5
else
  if supply_level lt 1.9
    set levels = ( 0.8 0.9 1.0 )
    let middle = 0.9
  else
    set levels = ( 1.0 1.1 1.2 )
    let middle = 1.1
  end
end

foreach level $levels
  alterparam vhold = $level
  reset
  echo running the transient at vctrl $level V
  save VDD up_z0 dn_z0 up_a dn_a up_b dn_b vctrl_c vdd_z0#branch vhold_m100#branch vhold_m20#branch vhold_z0#branch vhold_p20#branch vhold_p100#branch vhold_up#branch vhold_dn#branch
  tran 1p 12.8n 0 5p
  linearize VDD up_z0 dn_z0 up_a dn_a up_b dn_b vctrl_c vdd_z0#branch vhold_m100#branch vhold_m20#branch vhold_z0#branch vhold_p20#branch vhold_p100#branch vhold_up#branch vhold_dn#branch
  let supply = v(VDD)[0]
  let half = supply / 2
  let held_level = $level

  * Charge per cycle over four cycles; positive charges vctrl
  let first = floor(7700p / step)
  let last = floor(12700p / step)
  let q_m100 = mean(vhold_m100#branch[first,last]) * 5000e-12 / 4
  let q_m20 = mean(vhold_m20#branch[first,last]) * 5000e-12 / 4
  let q_z0 = mean(vhold_z0#branch[first,last]) * 5000e-12 / 4
  let q_p20 = mean(vhold_p20#branch[first,last]) * 5000e-12 / 4
  let q_p100 = mean(vhold_p100#branch[first,last]) * 5000e-12 / 4
  echo charge per cycle in C at -100 -20 0 20 100 ps: $&q_m100 $&q_m20 $&q_z0 $&q_p20 $&q_p100

  * Interpolate the zero of the net charge between the bracketing offsets
  let offset = 1000
  if q_m20 * q_z0 le 0
    let offset = -20 + 20 * q_m20 / (q_m20 - q_z0)
  else
    if q_z0 * q_p20 le 0
      let offset = 20 * q_z0 / (q_z0 - q_p20)
    else
      if q_m100 * q_m20 le 0
        let offset = -100 + 80 * q_m100 / (q_m100 - q_m20)
      else
        if q_p20 * q_p100 le 0
          let offset = 20 + 80 * q_p20 / (q_p20 - q_p100)
        end
      end
    end
  end
  echo "static_offset_ps = $&offset"

  * Measure static pump currents late in the run
  let first_dc = floor(11000p / step)
  let last_dc = floor(12700p / step)
  let icp_up = -1e6 * mean(vhold_up#branch[first_dc,last_dc])
  let icp_dn = 1e6 * mean(vhold_dn#branch[first_dc,last_dc])
  let mismatch = 200 * (icp_up - icp_dn) / (icp_up + icp_dn)
  echo pump currents at vctrl $level V: up $&icp_up uA dn $&icp_dn uA

  * Report pairing, reset width, clamp and currents once, at the middle level
  if held_level eq middle
    let up_high = v(up_z0) gt half
    let dn_high = v(dn_z0) gt half
    let reset_width = 0.5 * (mean(up_high[first,last]) + mean(dn_high[first,last])) * 5000 / 4
    let current = -1e6 * mean(vdd_z0#branch[first,last])

    * Time from the lf_rst edge until vctrl stays within 10 mV of 0.25 V
    let away = abs(v(vctrl_c) - 0.25) gt 0.01
    let clamp_settle = mean(away[floor(1000p / step),last]) * (last * step - 1000p) * 1e9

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
    echo arm case A: held $&held_a early up $&early_a dn waits $&waits_a up pulse $&pulse_a dn clears $&clears_a next $&next_a

    * Case B: fb edge k (2.775 ns) arrives in a REF high phase and pairs with REF edge k+1 (3.5 ns)
    let arm_up = v(up_b) gt half
    let arm_dn = v(dn_b) gt half
    let held_b = mean(arm_up[floor(500p / step),floor(2600p / step)]) + mean(arm_dn[floor(500p / step),floor(2600p / step)])
    let early_b = mean(arm_up[floor(2600p / step),floor(3450p / step)])
    let waits_b = mean(arm_dn[floor(2900p / step),floor(3450p / step)])
    let pulse_b = mean(arm_up[floor(3450p / step),floor(3850p / step)])
    let clears_b = mean(arm_dn[floor(3920p / step),floor(4000p / step)])
    let next_b = mean(arm_dn[floor(4250p / step),floor(4700p / step)])
    echo arm case B: held $&held_b early up $&early_b dn waits $&waits_b up pulse $&pulse_b dn clears $&clears_b next $&next_b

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
  end
end
rusage time
.endc

.end
