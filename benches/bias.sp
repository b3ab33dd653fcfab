itadeg bias block testbench

.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

* supply, then EN high, then a slow fall and rise of EN for its thresholds
vdd VDD 0 pwl(0 0 10u {vdd})
ven ENS 0 pwl(0 0 20u 0 20.1u {vdd} 100u {vdd} 200u 0 300u {vdd})
ren ENS EN 1k

* bridge at zero input
vp sp 0 {vcm}
vn sn 0 {vcm}
rsp sp INP 1k
rsn sn INN 1k

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

* leaf blocks wired as in the top level, so the bias lines carry their real loads
* The bias block takes its supply through its own probe.
xcore VDD 0 INP INN XP XN FP FN FP FN GP GN OP ON MID VBNF VBP VBN2 ENI ENB itadeg_core
xtransfer VDD 0 GP GN OP ON VCMFB VBNF VBP VBN3 ENB itadeg_transfer
xcmfb VDD 0 OUTP OUTN VCMFB MID VBP ENB itadeg_cmfb
xoutput VDD 0 OP ON OUTP OUTN VBN ENB itadeg_output
xbias VDDB 0 EN ENI ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias
vbias VDD VDDB 0

* reference current probe, a unit sink on VBN
vprobe PD 0 1.5
xprobe PD VBN 0 0 sg13_hv_nmos w=6u l=2u

.option method=gear
.save v(VDD) v(EN) v(ENB) v(FP) v(GP) v(xbias.ST) i(vbias) i(vprobe)

.control
let tstop = 300e-6
tran 20n $&tstop 0 200n

* void the run when the transient stops early
let tlast = vecmax(time)
if tlast < 0.999*tstop
  echo "Error: transient stopped at $&tlast s"
  quit 1
end

* settled figures
meas tran iprobe avg i(vprobe) from=90u to=100u
meas tran isupply avg i(vbias) from=90u to=100u
meas tran vf avg v(FP) from=90u to=100u
meas tran vg avg v(GP) from=90u to=100u
meas tran vinject max v(xbias.ST) from=90u to=100u
let ibias_ua = -1e6*iprobe
let idd_ua = 1e6*isupply
echo "ibias_ua = $&ibias_ua"
echo "f_v = $&vf"
echo "g_v = $&vg"
echo "idd_ua = $&idd_ua"
echo "vgs_inject_v = $&vinject"

* EN thresholds, where ENB crosses half the supply on the falling and rising ramps
let half = 0.5*v(VDD)
let enb_rel = v(ENB) - half
meas tran fall_v find v(EN) when enb_rel=0 rise=1 from=100u
meas tran rise_v find v(EN) when enb_rel=0 fall=1 from=200u
echo "en_fall_v = $&fall_v"
echo "en_rise_v = $&rise_v"
.endc

.end
