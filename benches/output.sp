* itadeg output: follower gain from the R2 ends into the ADC load
.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

vdd VDD 0 dc {vdd}
ven EN 0 dc {vdd}

* bridge legs, 1 V of differential drive
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180
rsp sp INP 1k
rsn sn INN 1k

xdut VDD 0 INP INN OUTP OUTN EN itadeg

* ADC load
rl OUTP OUTN 20k
cl OUTP OUTN 2p

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

ac lin 1 1k 1k
let a_out_db = db((v(outp) - v(outn)) / (v(xdut.op) - v(xdut.on)))
print a_out_db
.endc
.end
