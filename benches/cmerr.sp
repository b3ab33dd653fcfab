* itadeg cmerr: output common mode against 0.31 VDD at rest
.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
ven EN 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})

vp sp 0 dc {vcm}
vn sn 0 dc {vcm}
rsp sp INP 1k
rsn sn INN 1k

rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

op

* distance of the output common mode from its target
let cm_v = (v(outp) + v(outn))/2
let cm_err_mv = 1e3*abs(cm_v - 0.31*v(vdd))
echo cmerr: output common mode $&cm_v V at VDD $&v(vdd) V
print cm_err_mv
.endc
.end
