rakto_pfd and rakto_cp: pairing, reset width, pump currents and static offset

* Supply, pump bias and floor reference
vdd VDD 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vfloor floor_src 0 0.25
rfloor floor_src vfloor 10k

* REF with 50 ps edges; rising edges start at 1.0 ns + k * 1.25 ns
vref ref_src 0 pulse(0 {vdd} 1000p 50p 50p 575p 1250p)

* Loop reset falls 350 ps after a REF edge, as from the REF synchroniser
vrst rst_src 0 pwl(0 {vdd} 2600p {vdd} 2650p 0)

* Known offsets (fb edge minus REF edge). The first two fb edges lead their
* REF edges by 300 ps, as at start-up, so the PFD pairs fb edge k with REF
* edge k+1; from 6.0 ns the fb edges repeat at the set offset.
vfb_m100 fb_src_m100 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 5900p 0 5950p {vdd} 6525p {vdd} 6575p 0 6950p 0 r=5700p)
vfb_m20 fb_src_m20 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 5980p 0 6030p {vdd} 6605p {vdd} 6655p 0 6950p 0 r=5700p)
vfb_z0 fb_src_z0 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 6000p 0 6050p {vdd} 6625p {vdd} 6675p 0 6950p 0 r=5700p)
vfb_p20 fb_src_p20 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 6020p 0 6070p {vdd} 6645p {vdd} 6695p 0 6950p 0 r=5700p)
vfb_p100 fb_src_p100 0 pwl(0p 0 3200p 0 3250p {vdd} 3825p {vdd} 3875p 0 4450p 0 4500p {vdd} 5075p {vdd} 5125p 0 5700p 0 6100p 0 6150p {vdd} 6725p {vdd} 6775p 0 6950p 0 r=5700p)

* Each case: PFD and CP, vctrl held at 0.6 V through 100 ohm, 0.3 pF of line gates
rref_m100 ref_src ref_m100 500
rfb_m100 fb_src_m100 fb_m100 500
rrst_m100 rst_src rst_m100 500
xpfd_m100 ref_m100 fb_m100 rst_m100 up_m100 upb_m100 dn_m100 dnb_m100 VDD 0 rakto_pfd
xcp_m100 up_m100 upb_m100 dn_m100 dnb_m100 rst_m100 en icp_m100 vfloor vctrl_m100 VDD 0 rakto_cp
iicp_m100 icp_m100 0 10u
cline_m100 vctrl_m100 0 0.3p
rhold_m100 vctrl_m100 hold_m100 100
vhold_m100 hold_m100 0 0.6

rref_m20 ref_src ref_m20 500
rfb_m20 fb_src_m20 fb_m20 500
rrst_m20 rst_src rst_m20 500
xpfd_m20 ref_m20 fb_m20 rst_m20 up_m20 upb_m20 dn_m20 dnb_m20 VDD 0 rakto_pfd
xcp_m20 up_m20 upb_m20 dn_m20 dnb_m20 rst_m20 en icp_m20 vfloor vctrl_m20 VDD 0 rakto_cp
iicp_m20 icp_m20 0 10u
cline_m20 vctrl_m20 0 0.3p
rhold_m20 vctrl_m20 hold_m20 100
vhold_m20 hold_m20 0 0.6

rref_z0 ref_src ref_z0 500
rfb_z0 fb_src_z0 fb_z0 500
rrst_z0 rst_src rst_z0 500
xpfd_z0 ref_z0 fb_z0 rst_z0 up_z0 upb_z0 dn_z0 dnb_z0 VDD 0 rakto_pfd
xcp_z0 up_z0 upb_z0 dn_z0 dnb_z0 rst_z0 en icp_z0 vfloor vctrl_z0 VDD 0 rakto_cp
iicp_z0 icp_z0 0 10u
cline_z0 vctrl_z0 0 0.3p
rhold_z0 vctrl_z0 hold_z0 100
vhold_z0 hold_z0 0 0.6

rref_p20 ref_src ref_p20 500
rfb_p20 fb_src_p20 fb_p20 500
rrst_p20 rst_src rst_p20 500
xpfd_p20 ref_p20 fb_p20 rst_p20 up_p20 upb_p20 dn_p20 dnb_p20 VDD 0 rakto_pfd
xcp_p20 up_p20 upb_p20 dn_p20 dnb_p20 rst_p20 en icp_p20 vfloor vctrl_p20 VDD 0 rakto_cp
iicp_p20 icp_p20 0 10u
cline_p20 vctrl_p20 0 0.3p
rhold_p20 vctrl_p20 hold_p20 100
vhold_p20 hold_p20 0 0.6

rref_p100 ref_src ref_p100 500
rfb_p100 fb_src_p100 fb_p100 500
rrst_p100 rst_src rst_p100 500
xpfd_p100 ref_p100 fb_p100 rst_p100 up_p100 upb_p100 dn_p100 dnb_p100 VDD 0 rakto_pfd
xcp_p100 up_p100 upb_p100 dn_p100 dnb_p100 rst_p100 en icp_p100 vfloor vctrl_p100 VDD 0 rakto_cp
iicp_p100 icp_p100 0 10u
cline_p100 vctrl_p100 0 0.3p
rhold_p100 vctrl_p100 hold_p100 100
vhold_p100 hold_p100 0 0.6

* Arm case: fb edges 500 ps after REF rises, so the arming edge comes in a REF high phase
vfb_arm fb_src_arm 0 pulse(0 {vdd} 1500p 50p 50p 575p 1250p)
rref_arm ref_src ref_arm 500
rfb_arm fb_src_arm fb_arm 500
rrst_arm rst_src rst_arm 500
xpfd_arm ref_arm fb_arm rst_arm up_arm upb_arm dn_arm dnb_arm VDD 0 rakto_pfd
xcp_arm up_arm upb_arm dn_arm dnb_arm rst_arm en icp_arm vfloor vctrl_arm VDD 0 rakto_cp
iicp_arm icp_arm 0 10u
cline_arm vctrl_arm 0 0.3p
rhold_arm vctrl_arm hold_arm 100
vhold_arm hold_arm 0 0.6

* Static pump currents at vctrl = 0.6 V, switches driven through 1 kohm
vhi hi_src 0 {vdd}
vlo lo_src 0 0
rhi hi_src hi 1k
rlo lo_src lo 1k
xcp_up hi lo lo hi lo en icp_up vfloor vctrl_up VDD 0 rakto_cp
iicp_up icp_up 0 10u
rhold_up vctrl_up hold_up 100
vhold_up hold_up 0 0.6
xcp_dn lo hi hi lo lo en icp_dn vfloor vctrl_dn VDD 0 rakto_cp
iicp_dn icp_dn 0 10u
rhold_dn vctrl_dn hold_dn 100
vhold_dn hold_dn 0 0.6

.control
set noaskquit
save VDD up_z0 dn_z0 up_arm dn_arm rst_arm vhold_m100#branch vhold_m20#branch vhold_z0#branch vhold_p20#branch vhold_p100#branch vhold_up#branch vhold_dn#branch
echo running the transient
tran 1p 12.8n 0 5p
linearize VDD up_z0 dn_z0 up_arm dn_arm vhold_m100#branch vhold_m20#branch vhold_z0#branch vhold_p20#branch vhold_p100#branch vhold_up#branch vhold_dn#branch
let step = 1e-12
let half = v(VDD)[0] / 2

* Charge per cycle over four cycles; positive charges vctrl
let first = floor(7700p / step)
let last = floor(12700p / step)
let q_m100 = mean(vhold_m100#branch[first,last]) * 5000e-12 / 4
let q_m20 = mean(vhold_m20#branch[first,last]) * 5000e-12 / 4
let q_z0 = mean(vhold_z0#branch[first,last]) * 5000e-12 / 4
let q_p20 = mean(vhold_p20#branch[first,last]) * 5000e-12 / 4
let q_p100 = mean(vhold_p100#branch[first,last]) * 5000e-12 / 4
echo charge per cycle in C at -100 -20 0 20 100 ps
echo $&q_m100 $&q_m20 $&q_z0 $&q_p20 $&q_p100

* Reset width from the time up and dn spend high at zero offset
let up_high = v(up_z0) gt half
let dn_high = v(dn_z0) gt half
let reset_width = 0.5 * (mean(up_high[first,last]) + mean(dn_high[first,last])) * 5000 / 4

* Static currents late in the run
let first_dc = floor(11000p / step)
let last_dc = floor(12700p / step)
let icp_up = -1e6 * mean(vhold_up#branch[first_dc,last_dc])
let icp_dn = 1e6 * mean(vhold_dn#branch[first_dc,last_dc])
let mismatch = 200 * (icp_up - icp_dn) / (icp_up + icp_dn)

* Zero of the net charge, interpolated between the bracketing offsets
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

* Arming: no output while lf_rst is high, then dn from the fb edge at 2.75 ns
* and up only from the REF edge at 3.5 ns, never from the REF high level at arming
let arm_up = v(up_arm) gt half
let arm_dn = v(dn_arm) gt half
let held = mean(arm_up[floor(1000p / step),floor(2600p / step)]) + mean(arm_dn[floor(1000p / step),floor(2600p / step)])
let no_early_up = mean(arm_up[floor(2600p / step),floor(3450p / step)])
let dn_waits = mean(arm_dn[floor(3050p / step),floor(3450p / step)])
let up_pulse = mean(arm_up[floor(3450p / step),floor(3850p / step)])
let dn_clears = mean(arm_dn[floor(3950p / step),floor(4250p / step)])
let arm = 0
if held lt 0.001
  if no_early_up lt 0.001
    if dn_waits gt 0.999
      if up_pulse gt 0.05
        if dn_clears lt 0.001
          let arm = 1
        end
      end
    end
  end
end
echo arm checks: held $&held early up $&no_early_up dn waits $&dn_waits up pulse $&up_pulse dn clears $&dn_clears

echo "reset_width_ps = $&reset_width"
echo "icp_up_ua = $&icp_up"
echo "icp_dn_ua = $&icp_dn"
echo "cp_mismatch_pct = $&mismatch"
echo "static_offset_ps = $&offset"
echo "arm_ok = $&arm"
.endc

.end
