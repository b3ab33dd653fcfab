* itadeg overload: output common mode held at twice full scale
.param vdd=3.3 vcm=1.3 over=2

.include itadeg_cells.inc

* supply ramp, then enable
vdd VDD 0 pwl(0 0 10u {vdd})
ven EN 0 pwl(0 0 15u 0 16u {vdd})

* bridge at rest, then held at over times the +50 mV full scale from 100 us and at minus that from 200 us
.param vo={over*0.025}
vp sp 0 pwl(0 {vcm} 100u {vcm} 101u {vcm+vo} 200u {vcm+vo} 201u {vcm-vo})
vn sn 0 pwl(0 {vcm} 100u {vcm} 101u {vcm-vo} 200u {vcm-vo} 201u {vcm+vo})
rsp sp INP 1k
rsn sn INN 1k

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

.option method=gear
.save v(OUTP) v(OUTN)

.control
let tstop = 300e-6
tran 50n $&tstop 0 100n

* void the run when the transient stops early
let tlast = vecmax(time)
if tlast < 0.999*tstop
  echo "Error: transient stopped at $&tlast s"
  quit 1
end

* output common mode at rest, then its largest distance from rest under the sine
let vcmout = (v(OUTP) + v(OUTN))/2
let vdiff = v(OUTP) - v(OUTN)
meas tran cm_rest avg vcmout from=80u to=100u
* settled windows, 20 us after each step
meas tran cm_high1 max vcmout from=120u to=200u
meas tran cm_low1 min vcmout from=120u to=200u
meas tran cm_high2 max vcmout from=220u to=300u
meas tran cm_low2 min vcmout from=220u to=300u
meas tran diff_high max vdiff from=120u to=200u
meas tran diff_low min vdiff from=220u to=300u
let up1 = abs(cm_high1 - cm_rest)
let up2 = abs(cm_high2 - cm_rest)
let down1 = abs(cm_rest - cm_low1)
let down2 = abs(cm_rest - cm_low2)
let up = (up1 + up2 + abs(up1 - up2))/2
let down = (down1 + down2 + abs(down1 - down2))/2
let cm_over_mv = 1e3*(up + down + abs(up - down))/2
let out_vpp = diff_high - diff_low
echo "cm_rest_v = $&cm_rest"
echo "out_vpp = $&out_vpp"
echo "cm_over_mv = $&cm_over_mv"
.endc
.end
