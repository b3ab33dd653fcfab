* stand-in for itadeg in the core bench, with a known gain from the input difference to O
.param sgain=10.667

.subckt itadeg VDD VSS INP INN OUTP OUTN EN
bop OP MID v = 0.5*{sgain}*(v(INP) - v(INN))
bon ON MID v = -0.5*{sgain}*(v(INP) - v(INN))
vmid MID VSS 1.9

* followers of unity gain into the ADC load
eoutp OUTP VSS OP VSS 1
eoutn OUTN VSS ON VSS 1
.ends itadeg
