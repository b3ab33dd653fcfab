* itadeg core: transconductance of the follower pair into O
.param vdd=3.3 vcm=1.3

.include ../cells/itadeg_bias.spice
.include ../cells/itadeg_transfer.spice

vdd VDD 0 dc {vdd}
ven EN 0 dc {vdd}

* bridge legs, 1 V of differential drive
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180
rsp sp INP 1k
rsn sn INN 1k

* core with both loops closed, FPD joined to FP
xcore VDD 0 INP INN XP XN FP FN FP FN GP GN OP ON MID VBNF VBP VBN2 EN ENB itadeg_core

* bias lines and the G loads of the circuit
xbias VDD 0 EN ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias
xtransfer VDD 0 GP GN OP ON VCMFB VBNF VBP VBN3 ENB itadeg_transfer

* common-mode sink bias, the replica of the CM loop at balance
xcmp VCMFB VBP VDD VDD sg13_hv_pmos w=80u l=2u ng=4
xcmr VCMFB VCMFB 0 0 sg13_hv_nmos w=48u l=4u ng=4

* O held at its common mode, so the meters read the copied current
vop OP 0 dc 1.9
von ON 0 dc 1.9

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

ac lin 1 1k 1k
let idiff = i(vop) - i(von)
let gm_ms = 1e3*mag(idiff)
print gm_ms
.endc
.end
