rakto_fbbuf delay, trim and current

.param code = 16

* Supplies; the buffer has its own for the current figure
vdd VDD 0 {vdd}
vdd_dut VDD_dut 0 {vdd}

* Tap-like input at 800 MHz, VDD to VDD - 0.9 V with 90 ps edges, through 1 kohm
vinp inp_src 0 pulse({vdd-0.9} {vdd} 400p 90p 90p 535p 1250p)
vinn inn_src 0 pulse({vdd} {vdd-0.9} 400p 90p 90p 535p 1250p)
rinp inp_src inp 1k
rinn inn_src inn 1k

* Trim word from the code parameter
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}

xdut inp inn t0 t1 t2 t3 t4 out VDD_dut 0 rakto_fbbuf

* PFD fb input as the load, with the 150 um route of rakto_top
cwire out 0 22f
xload 0 out VDD up upb dn dnb VDD 0 rakto_pfd

.control
set noaskquit
save inp inn out VDD vdd_dut#branch
let delays = vector(32)
let current = 0
let code = 0
let step = 0.5e-12

* Crossing windows around the third rising edge (2.9 ns); each holds one crossing
* The output window closes before the falling edge that the next input edge starts.
let in_start = 2.6e-9
let in_stop = 3.3e-9
let out_start = 3.0e-9
let out_stop = 3.6e-9
let fall_start = 3.6e-9
let fall_stop = 4.15e-9
let high_phase = 0
let edges = vector(32)

while code < 32
  alterparam code = $&code
  reset
  tran 0.5p 4.2n 0 5p
  linearize inp inn out VDD vdd_dut#branch
  let difference = v(inp) - v(inn)
  let half = v(VDD) / 2

  * Find the first sample past each crossing and interpolate back to it
  let first_in = floor(in_start / step)
  let last_in = floor(in_stop / step)
  let k = first_in + floor(0.5 + mean(difference[first_in,last_in] lt 0) * (last_in - first_in + 1))
  let in_time = (k - 1 + (0 - difference[k - 1]) / (difference[k] - difference[k - 1])) * step
  let first_out = floor(out_start / step)
  let last_out = floor(out_stop / step)
  let k = first_out + floor(0.5 + mean(v(out)[first_out,last_out] lt half[0]) * (last_out - first_out + 1))
  let out_time = (k - 1 + (half[0] - v(out)[k - 1]) / (v(out)[k] - v(out)[k - 1])) * step

  let delays[code] = out_time - in_time

  * Time the rising output edge from 10 to 90 % of the supply
  let low = 0.1 * v(VDD)[0]
  let high = 0.9 * v(VDD)[0]
  let k = first_out + floor(0.5 + mean(v(out)[first_out,last_out] lt low) * (last_out - first_out + 1))
  let low_time = (k - 1 + (low - v(out)[k - 1]) / (v(out)[k] - v(out)[k - 1])) * step
  let k = first_out + floor(0.5 + mean(v(out)[first_out,last_out] lt high) * (last_out - first_out + 1))
  let high_time = (k - 1 + (high - v(out)[k - 1]) / (v(out)[k] - v(out)[k - 1])) * step
  let edges[code] = high_time - low_time
  let now_ps = delays[code] * 1e12
  let edge_ps = edges[code] * 1e12
  echo code $&code delay $&now_ps ps edge $&edge_ps ps

  * Time the high phase at mid code, the code of the REF-side and tap 5 copies
  * The input falls near 3.57 ns, so the falling output lies between 3.6 and 4.15 ns.
  if code eq 16
    let first_fall = floor(fall_start / step)
    let last_fall = floor(fall_stop / step)
    let k = first_fall + floor(0.5 + mean(v(out)[first_fall,last_fall] gt half[0]) * (last_fall - first_fall + 1))
    let fall_time = (k - 1 + (half[0] - v(out)[k - 1]) / (v(out)[k] - v(out)[k - 1])) * step
    let high_phase = fall_time - out_time
  end

  * Average the buffer supply current over one input period
  if code eq 16
    let current = -1e6 * mean(vdd_dut#branch[floor(1.65e-9 / step),floor(4.15e-9 / step)])
  end
  let code = code + 1
end

* Report delay, step, monotonicity and current
let delay16 = delays[16] * 1e12
let delay0 = delays[0] * 1e12
let edge0 = edges[0] * 1e12
let edge31 = edges[31] * 1e12
let range = (delays[31] - delays[0]) * 1e12
let trim_step = range / 31
let monotonic = 1
let index = 1
while index < 32
  let change = (delays[index] - delays[index - 1]) * range
  if change le 0
    let monotonic = 0
  end
  let index = index + 1
end
echo "delay_ps = $&delay16"
echo "delay_code0_ps = $&delay0"
echo "edge_code0_ps = $&edge0"
echo "edge_code31_ps = $&edge31"
echo "trim_step_ps = $&trim_step"
echo "trim_range_ps = $&range"
echo "trim_monotonic = $&monotonic"
echo "fbbuf_ua = $&current"
let high_ps = high_phase * 1e12
echo "high_ps = $&high_ps"
rusage time
.endc

.end
