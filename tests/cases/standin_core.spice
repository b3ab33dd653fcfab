* stand-in for itadeg in the core and output benches, with known gains to O and from O to the outputs
.param sgain=10.667 sfollow=1

.subckt itadeg VDD VSS INP INN OUTP OUTN EN
bop OP MID v = 0.5*{sgain}*(v(INP) - v(INN))
bon ON MID v = -0.5*{sgain}*(v(INP) - v(INN))
vmid MID VSS 1.9

* followers of gain sfollow into the ADC load
eoutp OUTP VSS OP VSS {sfollow}
eoutn OUTN VSS ON VSS {sfollow}
.ends itadeg
