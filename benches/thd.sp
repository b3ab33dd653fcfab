itadeg THD at 10 kHz

.param vdd=3.3
.param vcm=1.3
.param vd=0.1

.include itadeg_cells.inc

* supply and enable
vsupply VDD 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.1u {vdd})
ren enable EN 1k

* differential sine through the bridge legs
vinp srcp 0 sin({vcm} {vd/4} 10k)
vinn srcn 0 sin({vcm} {-vd/4} 10k)
rsp srcp INP 1k
rsn srcn INN 1k

* ADC load
rload OUTP OUTN 20k
cload OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

* Two periods settle, then four periods with a step of T/2000 are kept for the FFT.
.option reltol=1e-5 method=gear klu
.tran 50n 600u 200u 50n
.save v(OUTP) v(OUTN)

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

shell rm -f thd_out.txt
run

* resample onto the output step and keep the difference
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata thd_out.txt vout

let out_vpp = vecmax(vout) - vecmin(vout)
print out_vpp
.endc

.end
