rakto_fbbuf delay and trim

.param code = 16

* Supply
vdd VDD 0 {vdd}

* Tap-like input, VDD to VDD - 0.9 V with 90 ps edges, through 1 kohm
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

xdut inp inn t0 t1 t2 t3 t4 out VDD 0 rakto_fbbuf

* PFD fb input as the load, with an estimated 5 fF wire
cwire out 0 5f
xload 0 out VDD up upb dn dnb VDD 0 rakto_pfd

.control
set noaskquit
save inp inn out VDD
let delays = vector(32)
let code = 0
let step = 0.5e-12

* Edge times come from the fraction of a window spent below the threshold,
* so the second rising edge must be the only crossing inside its window.
let in_start = 1.45e-9
let in_stop = 2.2e-9
let out_start = 1.75e-9
let out_stop = 2.45e-9

while code < 32
  alterparam code = $&code
  reset
  tran 0.5p 2.45n 0 5p
  linearize inp inn out VDD
  let first_in = floor(in_start / step)
  let last_in = floor(in_stop / step)
  let first_out = floor(out_start / step)
  let last_out = floor(out_stop / step)
  let below_in = (v(inp) - v(inn)) lt 0
  let below_out = v(out) lt (v(VDD) / 2)
  let in_time = in_start + (in_stop - in_start) * mean(below_in[first_in,last_in])
  let out_time = out_start + (out_stop - out_start) * mean(below_out[first_out,last_out])
  let delays[code] = out_time - in_time
  let now_ps = delays[code] * 1e12
  echo code $&code delay $&now_ps ps
  let code = code + 1
end

* Report delay, step and monotonicity
let delay16 = delays[16] * 1e12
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
echo "trim_step_ps = $&trim_step"
echo "trim_range_ps = $&range"
echo "trim_monotonic = $&monotonic"
rusage time
.endc

.end
