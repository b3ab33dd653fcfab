* itadeg enable: EN at VIH, at VIL and left open
.param vdd=3.3 vcm=1.3 vih=2.4 vil=0.8 vd=0.02
.csparam vd={vd}

.include itadeg_cells.inc

* supply ramp
vdd VDD 0 pwl(0 0 10u {vdd})

* EN driver at VDD, then VIH, then VIL, then switched off the pin
ven ENS 0 pwl(0 0 10u {vdd} 150u {vdd} 150.1u {vih} 300u {vih} 300.1u {vil})
ven_ctl ENC 0 pwl(0 1 800u 1 800.1u 0)
sen ENS EN ENC 0 driver
.model driver sw vt=0.5 vh=0.1 ron=1k roff=1e12

* bridge, +vd then -vd in each enabled phase
vp sp 0 pwl(0 {vcm+vd/2} 80u {vcm+vd/2} 81u {vcm-vd/2} 150u {vcm-vd/2} 151u {vcm+vd/2}
+ 230u {vcm+vd/2} 231u {vcm-vd/2})
vn sn 0 pwl(0 {vcm-vd/2} 80u {vcm-vd/2} 81u {vcm+vd/2} 150u {vcm+vd/2} 151u {vcm-vd/2}
+ 230u {vcm-vd/2} 231u {vcm+vd/2})
rsp sp INP 1k
rsn sn INN 1k

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

.option method=gear
.save v(VDD) v(EN) v(OUTP) v(OUTN) i(vdd)

.control
let tstop = 1300e-6
tran 50n $&tstop 0 500n

* void the run when the transient stops early
let tlast = vecmax(time)
if tlast < 0.999*tstop
  echo "Error: transient stopped at $&tlast s"
  quit 1
end

let idd = -i(vdd)
let vdiff = v(OUTP) - v(OUTN)
let vcmout = (v(OUTP) + v(OUTN))/2

* EN at VDD, then at VIH, each over the last 20 us of each input sign
meas tran high_a avg vdiff from=60u to=80u
meas tran low_a avg vdiff from=130u to=150u
meas tran high_b avg vdiff from=210u to=230u
meas tran low_b avg vdiff from=280u to=300u
meas tran idd_a avg idd from=130u to=150u
meas tran idd_b avg idd from=280u to=300u
meas tran cm_a avg vcmout from=130u to=150u
meas tran cm_b avg vcmout from=280u to=300u
let gain_a = (high_a - low_a)/(2*vd)
let gain_b = (high_b - low_b)/(2*vd)
let en_gain_delta_db = abs(20*log10(gain_b/gain_a))
let en_idd_delta_ua = 1e6*abs(idd_b - idd_a)
let en_cm_delta_mv = 1e3*abs(cm_b - cm_a)
echo "gain_vdd = $&gain_a"
echo "gain_vih = $&gain_b"
echo "en_gain_delta_db = $&en_gain_delta_db"
echo "en_idd_delta_ua = $&en_idd_delta_ua"
echo "en_cm_delta_mv = $&en_cm_delta_mv"

* EN at VIL, then open, each over the last 50 us
meas tran idd_c avg idd from=750u to=800u
meas tran outp_c max v(OUTP) from=750u to=800u
meas tran outn_c max v(OUTN) from=750u to=800u
meas tran idd_d avg idd from=1250u to=1300u
meas tran outp_d max v(OUTP) from=1250u to=1300u
meas tran outn_d max v(OUTN) from=1250u to=1300u
meas tran en_open avg v(EN) from=1250u to=1300u
let idd_vil_ua = 1e6*idd_c
let vout_vil_mv = 1e3*(outp_c + outn_c + abs(outp_c - outn_c))/2
let idd_open_ua = 1e6*idd_d
let vout_open_mv = 1e3*(outp_d + outn_d + abs(outp_d - outn_d))/2
echo "idd_vil_ua = $&idd_vil_ua"
echo "vout_vil_mv = $&vout_vil_mv"
echo "idd_open_ua = $&idd_open_ua"
echo "vout_open_mv = $&vout_open_mv"
echo "en_open_v = $&en_open"
.endc
.end
