* itadeg core: gain from the input difference to the R2 ends
.param vdd=3.3 vcm=1.3

.include ../cells/itadeg_bias.spice
.include ../cells/itadeg_transfer.spice
.include ../cells/itadeg_cmfb.spice
.include ../cells/itadeg_output.spice

vdd VDD 0 dc {vdd}
ven EN 0 dc {vdd}

* bridge legs, 1 V of differential drive
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180
rsp sp INP 1k
rsn sn INN 1k

* core with both loops closed, FPD joined to FP
xcore VDD 0 INP INN XP XN FP FN FP FN GP GN OP ON MID VBNF VBP VBN2 EN ENB itadeg_core

* G, O and MID loaded by the blocks of the circuit, which also feed the bias lines
xbias VDD 0 EN ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias
xtransfer VDD 0 GP GN OP ON VCMFB VBNF VBP VBN3 ENB itadeg_transfer
xcmfb VDD 0 OUTP OUTN VCMFB MID VBP ENB itadeg_cmfb
xoutput VDD 0 OP ON OUTP OUTN VBN ENB itadeg_output

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

* 2 R2/R1 is 32/3, so the gain to O is near 20.6 dB
ac lin 1 1k 1k
let gain_o_db = db(v(op) - v(on))
print gain_o_db
.endc
.end
