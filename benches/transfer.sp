* itadeg transfer: share of the G signal current that reaches O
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

* leaf blocks wired as in the top level, with the transfer's O pins through current probes
xcore VDD 0 INP INN XP XN FP FN FP FN GP GN OP ON MID VBNF VBP VBN2 ENI ENB itadeg_core
xtransfer VDD 0 GP GN OPT ONT VCMFB VBNF VBP VBN3 ENB itadeg_transfer
xcmfb VDD 0 OUTP OUTN VCMFB MID VBP ENB itadeg_cmfb
xoutput VDD 0 OP ON OUTP OUTN VBN ENB itadeg_output
xbias VDD 0 EN ENI ENB VBN VBP VBN2 VBN3 VBNF itadeg_bias
vsop OPT OP 0
vson ONT ON 0

* O held at AC ground, so only the G sinks, M2C and M7 divide a current injected at G
cacp OP 0 1
cacn ON 0 1
igp 0 GP dc 0 ac 1
ign 0 GN dc 0 ac 1 180

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

op
let g_v = v(gp)
let f_v = v(fp)
print g_v f_v

* injected difference against the difference that leaves the transfer's O pins
ac lin 1 1k 1k
let copy = (i(vsop) - i(vson))/2
let copy_loss = 1 - real(copy)
print copy_loss
.endc
.end
