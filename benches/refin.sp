REF input pair at 800 MHz with the cell A input load

.param period=1.25n edge=100p

* power the block and the fixtures apart
vdut vdut 0 {vdd}
vdrv vdrv 0 {vdd}

* drive REF through a kit buffer
vsrc refsrc 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
rsrc refsrc refdrv 50
xdrv refdrv 0 0 vdrv vdrv ref sky130_fd_sc_hd__clkbuf_4

* place the block
xdut ref outp outn vdut 0 rakto_refin

* add estimated wire to cell A
cwp outp 0 5f
cwn outn 0 5f

* load with the cell A input pair on resistive loads
xmp dp outp tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmn dn outn tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmt tail bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vbias biassrc 0 0.6
rbias biassrc bias 10k
rlp vdrv dp 2k
rln vdrv dn 2k

.control
save v(vdut) v(outp) v(outn) i(vdut)
tran 1p 10n
echo "measuring edges in cycle 5"
let half = v(vdut)[0]/2

* compare each output crossing with its partner
meas tran tpr when v(outp)=half rise=5 > /dev/null
meas tran tnf when v(outn)=half fall=5 > /dev/null
meas tran tpf when v(outp)=half fall=5 > /dev/null
meas tran tnr when v(outn)=half rise=5 > /dev/null
let skew_rise = abs(tpr - tnf)
let skew_fall = abs(tpf - tnr)
let worst = skew_rise
if skew_fall gt worst
  let worst = skew_fall
end
let edge_skew_ps = worst * 1e12
echo "edge_skew_ps = $&edge_skew_ps"

* average the supply over four REF periods
meas tran iavg avg i(vdut) from=5n to=10n > /dev/null
let refin_ma = -iavg * 1e3
echo "refin_ma = $&refin_ma"
.endc
.end
