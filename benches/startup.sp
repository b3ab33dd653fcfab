itadeg start-up testbench

.param vdd=3.3 vcm=1.3 tramp=100u vd=0.02
.param vdip=1.5

* event times: settle, EN toggle, VDD dip
.param tsettle=100u
.param ttoggle={tramp+tsettle}
.param tdip={ttoggle+20u+tsettle}
.param tend={tdip+22u+tsettle}
.csparam tramp={tramp}
.csparam tsettle={tsettle}
.csparam ttoggle={ttoggle}
.csparam tdip={tdip}
.csparam tend={tend}
.csparam vd={vd}

.include itadeg_cells.inc

* supply ramp, then a dip to vdip and back
vdd VDD 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+21u} {vdip} {tdip+22u} {vdd})

* EN follows the supply, with a low pulse of 20 us
ven ENS 0 pwl(0 0 {tramp} {vdd} {ttoggle} {vdd} {ttoggle+0.1u} 0 {ttoggle+20u} 0 {ttoggle+20.1u} {vdd}
+ {tdip} {vdd} {tdip+1u} {vdip} {tdip+21u} {vdip} {tdip+22u} {vdd})
ren ENS EN 1k

* bridge with a known difference through every event
vp SP 0 {vcm+vd/2}
vn SN 0 {vcm-vd/2}
rsp SP INP 1k
rsn SN INN 1k

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

* reference current probe, a unit sink on VBN
vprobe PD 0 1.5
xprobe PD xdut.VBN 0 0 sg13_hv_nmos w=6u l=2u

.option method=gear
.save v(VDD) v(OUTP) v(OUTN) v(xdut.xbias.ST) i(vprobe)

.control
let tstop = tend
tran 20n $&tstop 0 100n

* void the run when the transient stops early
let tlast = vecmax(time)
if tlast < 0.999*tstop
  echo "Error: transient stopped at $&tlast s"
  quit 1
end

let vcmout = (v(OUTP) + v(OUTN))/2
let cmerr = vcmout - 0.31*v(VDD)
let vdiff = v(OUTP) - v(OUTN)
let vgs_inject = v(xdut.xbias.ST)

* settled windows, the last 10 us before each event ends
let t1b = ttoggle - 10e-6
let t1e = ttoggle
let t2b = tdip - 10e-6
let t2e = tdip
let t3b = tend - 10e-6
let t3e = tend

meas tran iref1 avg i(vprobe) from=$&t1b to=$&t1e
meas tran iref2 avg i(vprobe) from=$&t2b to=$&t2e
meas tran iref3 avg i(vprobe) from=$&t3b to=$&t3e
meas tran inject1 max vgs_inject from=$&t1b to=$&t1e
meas tran inject2 max vgs_inject from=$&t2b to=$&t2e
meas tran inject3 max vgs_inject from=$&t3b to=$&t3e
meas tran cm1 avg cmerr from=$&t1b to=$&t1e
meas tran cm2 avg cmerr from=$&t2b to=$&t2e
meas tran cm3 avg cmerr from=$&t3b to=$&t3e
meas tran diff1 avg vdiff from=$&t1b to=$&t1e
meas tran diff2 avg vdiff from=$&t2b to=$&t2e
meas tran diff3 avg vdiff from=$&t3b to=$&t3e

* reference current after each event
let ibias1 = -1e6*iref1
let ibias2 = -1e6*iref2
let ibias3 = -1e6*iref3
echo "ibias_ua = $&ibias1"
echo "ibias_ua = $&ibias2"
echo "ibias_ua = $&ibias3"

* worst of the three events, max(a, b) written as (a + b + |a - b|)/2
let inject12 = (inject1 + inject2 + abs(inject1 - inject2))/2
let vgs_inject_v = (inject12 + inject3 + abs(inject12 - inject3))/2
let cm12 = (abs(cm1) + abs(cm2) + abs(abs(cm1) - abs(cm2)))/2
let cm_dev_mv = 1e3*(cm12 + abs(cm3) + abs(cm12 - abs(cm3)))/2
* The first settle is held against the design gain of 10 and each later one against the first,
* so a follower loop stuck from power-up or after an event shows either way.
let dev1 = abs(diff1 - 10*vd)
let dev2 = abs(diff2 - diff1)
let dev3 = abs(diff3 - diff1)
let dev12 = (dev1 + dev2 + abs(dev1 - dev2))/2
let diff_mv = 1e3*(dev12 + dev3 + abs(dev12 - dev3))/2
echo "vgs_inject_v = $&vgs_inject_v"
echo "cm_dev_mv = $&cm_dev_mv"
echo "diff_mv = $&diff_mv"
.endc

.end
