* itadeg ac: gain at 1 kHz and -3 dB bandwidth into the ADC load
.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
ven EN 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})

* differential drive of 1 V, half on each leg
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180
rsp sp INP 1k
rsn sn INN 1k

rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

shell rm -f ac_out.txt
ac dec 50 100 1g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1k
meas ac bw_hz when gain=gain_db-3 fall=1

* write the gain record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_out.txt gain
.endc
.end
