THD floor on a linear divider

.param vcm=1.3
.param vd=1.1

* differential sine through the source resistors
vinp srcp 0 sin({vcm} {vd/4} 10k)
vinn srcn 0 sin({vcm} {-vd/4} 10k)
rsp srcp outp 1k
rsn srcn outn 1k

* ADC load
rload outp outn 20k
cload outp outn 2p

.option reltol=1e-5 method=gear klu
.tran 50n 600u 200u 50n
.save v(outp) v(outn)

.control
option reltol=1e-5 method=gear
run

* resample onto the output step and keep the difference
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata thd_out.txt vout
.endc

.end
