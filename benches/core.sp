* itadeg core: gain from the input difference to the R2 ends
.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

vdd VDD 0 dc {vdd}
ven EN 0 dc {vdd}

* bridge legs, 1 V of differential drive
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180
rsp sp INP 1k
rsn sn INN 1k

* the whole circuit, so the core's loops close, FPD joins FP, and G, O and MID see the blocks they drive
xdut VDD 0 INP INN OUTP OUTN EN itadeg

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

* 2 R2/R1 is 32/3, so the gain to O is near 20.6 dB
ac lin 1 1k 1k
let gain_o_db = db(v(xdut.op) - v(xdut.on))
print gain_o_db
.endc
.end
