* itadeg transfer: output conductance of the G sinks against the cascode gm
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

* signal current at G divides between M7 and the conductance of the sinks M6 and M6C
let gds6 = @n.xdut.xtransfer.xm6p.nsg13_hv_nmos[gds]
let gds6c = @n.xdut.xtransfer.xm6cp.nsg13_hv_nmos[gds]
let gm7 = @n.xdut.xtransfer.xm7p.nsg13_hv_nmos[gm]
let gds_sink_gm7 = (gds6 + gds6c)/gm7
let g_v = v(xdut.gp)
let f_v = v(xdut.fp)
print gds_sink_gm7 g_v f_v
.endc
.end
