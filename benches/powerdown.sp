itadeg power-down testbench

.param vdd=3.3 vcm=1.3

* event times: full supply, EN low for 510 us, EN high again
.param toff=60u
.param ton=570u
.param tend=595u
.csparam toff={toff}
.csparam ton={ton}
.csparam tend={tend}

.include itadeg_cells.inc

* supply ramp, EN follows and drops for the power-down window
vdd VDD 0 pwl(0 0 10u {vdd})
ven ENS 0 pwl(0 0 10u {vdd} {toff} {vdd} {toff+0.1u} 0 {ton} 0 {ton+0.1u} {vdd})
ren ENS EN 1k

* bridge at zero input, live through the power-down
vp SP 0 {vcm}
vn SN 0 {vcm}
rsp SP INP 1k
rsn SN INN 1k

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

* reference current probe, a unit sink on VBN
vprobe PD 0 1.5
xprobe PD xdut.VBN 0 0 sg13_hv_nmos w=6u l=2u

.save v(VDD) v(OUTP) v(OUTN) i(vdd) i(vprobe)

.control
let tstop = tend
tran 20n $&tstop 0 500n

* void the run when the transient stops early
let tlast = vecmax(time)
if tlast < 0.999*tstop
  echo "Error: transient stopped at $&tlast s"
  quit 1
end

* disabled window, the last 50 us before EN rises
let t1b = ton - 50e-6
let t1e = ton
let idd = -i(vdd)
meas tran idd_off avg idd from=$&t1b to=$&t1e
meas tran outp_off max v(OUTP) from=$&t1b to=$&t1e
meas tran outn_off max v(OUTN) from=$&t1b to=$&t1e
let idd_off_ua = 1e6*idd_off
let vout_off_mv = 1e3*(outp_off + outn_off + abs(outp_off - outn_off))/2
echo "idd_off_ua = $&idd_off_ua"
echo "vout_off_mv = $&vout_off_mv"

* 20 us after EN rises
let t2b = ton + 19e-6
let t2e = ton + 20e-6
let cmerr = (v(OUTP) + v(OUTN))/2 - 0.31*v(VDD)
meas tran iref_on avg i(vprobe) from=$&t2b to=$&t2e
meas tran cm_on avg cmerr from=$&t2b to=$&t2e
let ibias_on_ua = -1e6*iref_on
let cm_on_mv = 1e3*abs(cm_on)
echo "ibias_on_ua = $&ibias_on_ua"
echo "cm_on_mv = $&cm_on_mv"
.endc

.end
